#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dl_mismatch.py  largest delay step of one mismatch sample
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from aligner import chain, trim  # noqa: E402


def main():
    corner = chain.Corner()
    core = chain.Core(corner, chain.core_deck(corner), "dl_mismatch.log")
    core.at_corner()
    delays = [core.delay_ps(code, 0, trim.RESET_TRIM)[0] for code in trim.DELAY_CODES]
    steps, misses = trim.check(delays, trim.RESET_TRIM)
    print(f"sample seed {corner.seed or 'none'}: steps (ps) " + " ".join(f"{step:.2f}" for step in steps))
    for miss in misses:
        print(f"  miss: {miss}")
    chain.print_figures({"step_max_ps": max(steps), "range_ps": delays[-1] - delays[0]})
    core.session.close()


if __name__ == "__main__":
    chain.run_bench("dl_mismatch", main)
