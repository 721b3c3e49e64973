"""Check the behavioural dco and vpa_div8: python3 benches/dev/run_stand_ins.py [FOLDER]"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cosim  # noqa: E402
import devrun  # noqa: E402
import spicerun  # noqa: E402

DECK = Path(__file__).resolve().parent / "stand_ins.cir"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else spicerun.ROOT / "build/dev/stand_ins"
    folder.mkdir(parents=True, exist_ok=True)
    table = "\n".join(f"{code} {590e6 + 0.2e6 * code:.6e}" for code in range(64))
    (folder / cosim.DCO_TABLE).write_text(table + "\n")
    frequencies = cosim.write_dco_model(folder)

    log, cpu = devrun.run_deck(DECK, folder)
    values = spicerun.measures(log)
    names = ("first_ckv_ns", "period_34_ps", "period_50_ps", "period_ckv8_ps",
             "q2_28", "q1_28", "q0_28", "q2_48", "q1_48", "q0_48")
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"no value for {missing}")

    vdd = 1.2
    count = [sum(int(values[f"q{bit}_{at}"] > vdd / 2) << bit for bit in range(3)) for at in (28, 48)]
    print(f"first_ckv_ns = {values['first_ckv_ns'] * 1e9:.3f}")
    print(f"period_34_ps = {values['period_34_ps'] * 1e12:.3f}")
    print(f"period_34_table_ps = {1e12 / frequencies[34]:.3f}")
    print(f"period_50_ps = {values['period_50_ps'] * 1e12:.3f}")
    print(f"period_50_table_ps = {1e12 / frequencies[50]:.3f}")
    print(f"period_ckv8_ps = {values['period_ckv8_ps'] * 1e12:.3f}")
    print(f"vpa_q_28ns = {count[0]}")
    print(f"vpa_q_48ns = {count[1]}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
