#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Verilog-A model chain against the transistor chain
# ---------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from aligner import chain, model, rf, trim  # noqa: E402

REFERENCE_ATTEN = 0


def main():
    corner = chain.Corner()
    model.require_built()
    core = chain.Core(corner, chain.core_deck(corner), "model.log")

    # ---- trim search at the production condition ----------------------------
    # Searched for the process at 27 C and 3.3 V, then held at the corner's
    # temperature and supply, as for the chain's own rows.
    chosen, ranges, trim_misses = core.production_trim(REFERENCE_ATTEN)

    # ---- transistor chain at the corner -------------------------------------
    core.at_corner()
    levels = model.held_levels(core, chosen, REFERENCE_ATTEN)
    print(f"held levels at trim {chosen}, {corner.temp:g} C, {corner.vdd:g} V: V_CMD {levels['vcmd']:.4f} V, "
          f"V_TRIM {levels['vtrim']:.4f} V, V_CMA {levels['vcma']:.4f} V")
    transistors = [core.delay_ps(code, REFERENCE_ATTEN, chosen) for code in trim.DELAY_CODES]

    # ---- cell parameters at the corner --------------------------------------
    cells = model.extract(core, levels)
    for text in cells.summary():
        print(text)

    # ---- model chain --------------------------------------------------------
    model_chain = model.ModelChain(corner, core.session, cells)
    models = [model_chain.delay_ps(code, REFERENCE_ATTEN) for code in trim.DELAY_CODES]

    # ---- comparison ---------------------------------------------------------
    errors = [m[0] - t[0] for m, t in zip(models, transistors)]
    print(f"at 2 GHz, attenuation {REFERENCE_ATTEN}, trim {chosen}: group delay (ps) and insertion loss (dB)")
    print("  code  transistors     model     error   loss, transistors  model")
    for code, t, m, e in zip(trim.DELAY_CODES, transistors, models, errors):
        print(f"  {code:4d}  {t[0]:11.3f}  {m[0]:8.3f}  {e:8.3f}  {rf.insertion_loss_db(t[1]):17.3f}"
              f"  {rf.insertion_loss_db(m[1]):5.3f}")
    chain.print_figures({
        "gd_error_max_ps": max(abs(e) for e in errors),
        "trim_code": chosen,
    })
    core.session.close()


if __name__ == "__main__":
    chain.run_bench("model", main)
