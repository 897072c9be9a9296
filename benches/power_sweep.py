#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_sweep.py  main bench delay against tone power, tt
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/records/power.toml"
CORNER = "tt"
OUT = ROOT / "build" / "power"
RECORD = ROOT / "doc" / "records" / "delay_vs_power.csv"
# Two-tone runs made before each run kept its own commit file share this one.
SHARED_COMMIT = OUT / "commit"

# ---- runs, highest power first ----------------------------------------------

POWERS = [15.0, 12.0, 9.0, 6.0, 0.0, -10.0]
F_LOW, F_HIGH = 1.95e9, 2.05e9

TWO_TONE = ["delay_code0_ps", "delay_code16_ps", "delay_shift_ps", "settle_up_ns", "settle_down_ns", "trim_code"]
ONE_TONE = ["phase_code0_deg", "phase_code16_deg", "gain_code0_db", "gain_code16_db", "trim_code"]
SINGLE = ["single_delay_code0_ps", "single_delay_code16_ps", "single_shift_ps",
          "gain_195_code0_db", "gain_195_code16_db", "gain_205_code0_db", "gain_205_code16_db"]
COLUMNS = TWO_TONE + SINGLE

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$", re.M)


class SweepError(Exception):
    pass


def tag(power):
    return f"p{power:g}" if power >= 0 else f"pm{-power:g}"


def benches_at(power):
    """Two-tone bench, then the single-tone benches at 1.95 and 2.05 GHz."""
    return f"main_{tag(power)}", f"main_195_{tag(power)}", f"main_205_{tag(power)}"


def wanted(bench):
    return ONE_TONE if bench.startswith(("main_195_", "main_205_")) else TWO_TONE


# ---- running ----------------------------------------------------------------

def folder_of(bench):
    return OUT / bench


def log_of(bench):
    return OUT / f"{bench}.log"


def commit_file(bench):
    return OUT / f"{bench}.commit"


def simulate(bench):
    environment = dict(os.environ, PATH=f"{ROOT / '.venv' / 'bin'}:{os.environ['PATH']}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", "--out", str(folder_of(bench))]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    log_of(bench).write_text(done.stdout + done.stderr)
    print(f"{bench:14s} exit {done.returncode} after {minutes:.1f} min", flush=True)
    return bench, done.returncode


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def tree_state():
    """Commit of the work tree, naming the tracked files that differ from it and can change a run."""
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    changed = sorted(path for path in changed if not path.startswith("doc/") and path != "benches/power_sweep.py")
    return f"{head} with {' '.join(changed)} modified" if changed else head


# ---- reading ------------------------------------------------------------------

def figures_of(bench):
    """Figures that the bench printed, from its command log; raises on a missing log or figure."""
    log = folder_of(bench) / "spec" / bench / CORNER / "command.log"
    if not log.is_file():
        raise SweepError(f"{bench}: no command log at {log.relative_to(ROOT)}")
    values = {name: float(number) for name, number in FIGURE_LINE.findall(log.read_text(errors="replace"))}
    missing = [name for name in wanted(bench) if name not in values]
    if missing:
        raise SweepError(f"{bench}: {log.relative_to(ROOT)} lacks {', '.join(missing)}")
    return values


def commit_of(bench):
    shared = (SHARED_COMMIT,) if wanted(bench) is TWO_TONE else ()
    for path in (commit_file(bench), *shared):
        if path.is_file():
            return path.read_text().strip()
    raise SweepError(f"{bench}: no {commit_file(bench).relative_to(ROOT)}")


def complete(bench):
    try:
        figures_of(bench)
        commit_of(bench)
    except SweepError:
        return False
    return True


# ---- single-tone group delay ----------------------------------------------------

def group_delay_ps(low_deg, high_deg):
    # Over 100 MHz the phase turns by a few hundredths of a turn, so the difference
    # is taken modulo a full turn and needs neither run's count of whole turns.
    turn = math.remainder(high_deg - low_deg, 360.0)
    return -turn / 360.0 / (F_HIGH - F_LOW) * 1e12


def row_at(power):
    two, low, high = (figures_of(bench) for bench in benches_at(power))
    trims = {int(two["trim_code"]), int(low["trim_code"]), int(high["trim_code"])}
    if len(trims) != 1:
        raise SweepError(f"{tag(power)}: the runs chose different trim codes {sorted(trims)}")
    row = {name: two[name] for name in TWO_TONE}
    row["single_delay_code0_ps"] = group_delay_ps(low["phase_code0_deg"], high["phase_code0_deg"])
    row["single_delay_code16_ps"] = group_delay_ps(low["phase_code16_deg"], high["phase_code16_deg"])
    row["single_shift_ps"] = row["single_delay_code16_ps"] - row["single_delay_code0_ps"]
    for name, figures in (("195", low), ("205", high)):
        for code in (0, 16):
            row[f"gain_{name}_code{code}_db"] = figures[f"gain_code{code}_db"]
    return row


# ---- record ---------------------------------------------------------------------

def commits_phrase():
    """Runs grouped by the commit they were made at."""
    groups = {}
    for power in POWERS:
        two, *singles = benches_at(power)
        groups.setdefault(commit_of(two), {}).setdefault("two-tone", []).append(power)
        for bench in singles:
            groups.setdefault(commit_of(bench), {}).setdefault("single-tone", []).append(power)
    if len(groups) == 1:
        return f"runs at commit {next(iter(groups))}"
    parts = []
    for commit, kinds in sorted(groups.items(), key=lambda item: min(min(p) for p in item[1].values())):
        named = []
        for kind, powers in kinds.items():
            levels = sorted(set(powers))
            within = "" if levels == sorted(POWERS) else f" at {', '.join(f'{level:g}' for level in levels)} dBm"
            named.append(f"{kind} runs{within}")
        parts.append(f"{' and '.join(named)} at commit {commit}")
    return ", ".join(parts)


def write_record(rows):
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    with open(RECORD, "w", newline="") as stream:
        stream.write(f"# generated by benches/power_sweep.py (make power-sweep): signoff sim {CONFIG} main_* "
                     f"--corner {CORNER}, main bench with tones at 1.95 and 2.05 GHz together (main_pN) and one "
                     f"at a time (main_195_pN, main_205_pN), {commits_phrase()}, attenuator core extracted, "
                     "other blocks schematic\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["power_dbm"] + COLUMNS)
        for power, values in sorted(rows):
            writer.writerow([f"{power:g}"] + [f"{values[name]:.4g}" for name in COLUMNS])


# ---- main -----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="main bench delay against tone power")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--fresh", action="store_true", help="rerun every bench, not only the missing ones")
    parser.add_argument("--record-only", action="store_true", help="rewrite the record from the last runs")
    args = parser.parse_args()

    failed = []
    if not args.record_only:
        benches = [bench for power in POWERS for bench in benches_at(power)]
        missing = [bench for bench in benches if args.fresh or not complete(bench)]
        for bench in benches:
            if bench not in missing:
                print(f"{bench:14s} kept from {commit_of(bench)}")
        OUT.mkdir(parents=True, exist_ok=True)
        state = tree_state()
        for bench in missing:
            commit_file(bench).unlink(missing_ok=True)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for bench, code in pool.map(simulate, missing):
                if code != 0:
                    failed.append(f"{bench} (exit {code}, see {log_of(bench).relative_to(ROOT)})")
                else:
                    commit_file(bench).write_text(state + "\n")

    rows, problems = [], []
    for power in POWERS:
        try:
            rows.append((power, row_at(power)))
        except SweepError as error:
            problems.append(str(error))
    if failed or problems:
        for line in failed:
            print(f"power_sweep: run failed: {line}", file=sys.stderr)
        for line in problems:
            print(f"power_sweep: {line}", file=sys.stderr)
        print(f"power_sweep: {RECORD.relative_to(ROOT)} not written", file=sys.stderr)
        return 1

    write_record(rows)
    print(f"record in {RECORD.relative_to(ROOT)}")
    for power, values in sorted(rows):
        print(f"{power:6g} dBm  " + "  ".join(f"{name} {values[name]:.4g}" for name in COLUMNS))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"power_sweep: {error}", file=sys.stderr)
        sys.exit(1)
