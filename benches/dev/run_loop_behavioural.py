"""Close the loop on the behavioural stand-ins: python3 benches/dev/run_loop_behavioural.py [FOLDER]"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import cosim  # noqa: E402
import devrun  # noqa: E402
import spicerun  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "loop_behavioural.cir"
F_REF = 50e6
TAU = 112e-12
FCW_START = 12 - 1 / 16
FCW_FINAL = 12.0
STEP_CYCLE = 6
LAST = 10


def dco_frequency(code):
    return 590e6 + 0.2e6 * code


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else spicerun.ROOT / "build/dev/loop_behavioural"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (cosim.TRACE, "edges.vcd"):
        (folder / stale).unlink(missing_ok=True)

    cosim.compile(folder)
    table = "\n".join(f"{code} {dco_frequency(code):.6e}" for code in range(64))
    (folder / cosim.DCO_TABLE).write_text(table + "\n")
    cosim.write_dco_model(folder)

    # locked at the start value: trk from the table, T_V in steps
    f_start = FCW_START * F_REF
    cosim.write_preset(folder, release_ns=35.0, pvt=16, acq=16,
                       trk=(f_start - dco_frequency(0)) / 0.2e6,
                       tv_steps=1 / (f_start * TAU),
                       fcw_start=FCW_START, fcw_final=FCW_FINAL, fcw_cycle=STEP_CYCLE,
                       regt=F_REF / 0.2e6, dco_en=1, cs=1, va=1, gate=1, post_sel=0, realign=1)
    cpu = devrun.run_deck(DECK, folder)[1]

    records = cosim.read_trace(folder)
    settle = cosim.settling(records, STEP_CYCLE)
    final = records[-LAST:]
    edges = cosim.vcd_edges(folder / "edges.vcd", ["ckv", "ref_b"])
    delays = cosim.edge_delays(edges["ref_b"]["rise"], edges["ckv"]["rise"], LAST)
    counts = cosim.edges_between(edges["ref_b"]["rise"][-LAST - 1:], edges["ckv"]["rise"])

    print(f"cycles = {records[-1].ckr}")
    print(f"phe_settle_cycles = {settle}")
    print(f"phe_final_steps = {final[-1].phe * final[-1].t_v:.3f}")
    print(f"phe_last{LAST}_max_steps = {max(abs(r.phe) * r.t_v for r in final):.3f}")
    print(f"trk_last{LAST}_min = {min(r.trk for r in final)}")
    print(f"trk_last{LAST}_max = {max(r.trk for r in final)}")
    print(f"ckv_edges_per_reference_min = {min(counts)}")
    print(f"ckv_edges_per_reference_max = {max(counts)}")
    print(f"ref_to_ckv_delay_mean_ps = {sum(delays) / len(delays) * 1e12:.2f}")
    print(f"ref_to_ckv_delay_spread_ps = {(max(delays) - min(delays)) * 1e12:.3f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
