import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import spicerun  # noqa: E402

DCO_LEVEL = "spice/dco.sp"
BANK_BITS = 5 + 5 + 6  # pvt, acq, trk

# sel[1] sel[0] for each post-divider ratio
RATIOS = {1: (0, 0), 2: (0, 1), 4: (1, 0)}

# schedule, ns
EN_RISE = 0.5
RST_FALL = 5.0
WINDOW_START = 6.0
SMP_DELAY = 8.0
REF_PERIOD = 20.0
READ_DELAY = 2.0
LEAST_CKV8_PERIODS = 3

# A short run of the DCO alone sets the step and length of each run. The run is planned again from
# its own measured period if that falls outside the planned range.
CODES = {"top": 1, "bottom": 0}
STEPS_PER_CYCLE = 50
PROBE_STOP = 18.0
PROBE_STEP = 0.012
PLAN_MARGIN = 0.05

# internal count bits of vpa_div8, probed for the sampling margin
COUNT_BITS = ["xdiv.b0", "xdiv.b1", "xdiv.b2"]
OUTPUTS = {ratio: f"clk_out{ratio}" for ratio in RATIOS}
PROBES = ["ckv", "ckv_d", "ckv8", "vpa_q[2]", "vpa_q[1]", "vpa_q[0]", "cks", "ckr",
          "smp", "ref_in", "ref_b", *OUTPUTS.values(), *COUNT_BITS]


def node(name):
    return name.replace("[", "").replace("]", "")


def dco_source(level):
    """The DCO level with every bank code at one level from a kit buffer, and en rising at EN_RISE."""
    code = "vdd" if level else "0"
    return "\n".join([
        "vdco vdd_dco 0 {vdd}",
        f"ven en_in 0 pulse(0 {{vdd}} {EN_RISE}n 100p 100p 1u 2u)",
        "xbuf_en en en_in vdd 0 sg13g2_buf_1",
        # en_in is low at the operating point, so the buffer's inner node is high; at ss, 1.14 V and
        # -40 C the operating point of the dividers deck did not converge without this (crossing run)
        ".nodeset v(xbuf_en.net1)={vdd}",
        f"xbuf_code code {code} vdd 0 sg13g2_buf_1",
        "xdco en " + " ".join(["code"] * BANK_BITS) + " ckv ckv_d vdd_dco 0 dco"])


def plan(shortest, longest):
    """Time step, stop and smp pulse train for DCO periods from shortest to longest.

    smp stays high for two of the longest periods and low for a little more, so the retimer
    catches every pulse and cks and ckr are low again before the next."""
    return {"maxstep": shortest / STEPS_PER_CYCLE,
            "stop": WINDOW_START + (8 * LEAST_CKV8_PERIODS + 2) * longest,
            "smp_width": 2 * longest,
            "smp_period": 4.3 * longest}


def probe_body(source):
    """The DCO alone with kit cells on ckv and ckv_d, for a first look at its period."""
    return f"""
vdd vdd 0 {{vdd}}
{source}
xload_ckv ckv_load ckv vdd 0 sg13g2_inv_1
xload_ckv_d ckv_d_load ckv_d vdd 0 sg13g2_inv_1
.options method=trap klu
.tran {PROBE_STEP}n {PROBE_STOP}n 0 {PROBE_STEP}n
.control
run
wrdata waves.txt v(ckv_d)
.endc
"""


def deck_body(source, stop, maxstep, smp_width, smp_period):
    """Clock source on ckv and ckv_d, vpa_div8, ref_buf, and post_div at every ratio side by side."""
    probes = " ".join(f"v({node(name)})" for name in PROBES)
    posts = []
    for ratio, (high, low) in RATIOS.items():
        posts += [f"xbuf_sel{ratio}_1 sel{ratio}_1 {'vdd' if high else '0'} vdd 0 sg13g2_buf_1",
                  f"xbuf_sel{ratio}_0 sel{ratio}_0 {'vdd' if low else '0'} vdd 0 sg13g2_buf_1",
                  f"xpost{ratio} ckv_d sel{ratio}_1 sel{ratio}_0 rst {OUTPUTS[ratio]} vdd 0 post_div",
                  f"cload{ratio} {OUTPUTS[ratio]} 0 200f"]
    posts = "\n".join(posts)
    return f"""
vdd vdd 0 {{vdd}}
{source}

* control inputs
vrst rst_in 0 pwl(0 {{vdd}} {RST_FALL}n {{vdd}} {RST_FALL + 0.1}n 0)
xbuf_rst rst rst_in vdd 0 sg13g2_buf_1
vsmp smp_in 0 pulse(0 {{vdd}} {SMP_DELAY}n 100p 100p {smp_width:.3f}n {smp_period:.3f}n)
xbuf_smp smp smp_in vdd 0 sg13g2_buf_1
vref ref_src 0 pulse(0 {{vdd}} 2n 1n 1n {REF_PERIOD / 2 - 1}n {REF_PERIOD}n)
rref ref_src ref_in 100

* blocks
xdiv ckv_d cks rst vpa_q2 vpa_q1 vpa_q0 ckv8 vdd 0 vpa_div8
xref ref_in smp ckv ref_b cks ckr vdd 0 ref_buf
{posts}

* logic inputs and the edge aligner stood in for by kit cells
xload_ckv ckv_load ckv vdd 0 sg13g2_inv_1
xload_ckv8 ckv8_load ckv8 vdd 0 sg13g2_inv_1
xload_q2 q2_load vpa_q2 vdd 0 sg13g2_inv_1
xload_q1 q1_load vpa_q1 vdd 0 sg13g2_inv_1
xload_q0 q0_load vpa_q0 vdd 0 sg13g2_inv_1
xload_ckr ckr_load ckr vdd 0 sg13g2_inv_1
xload_ref ref_load ref_b vdd 0 sg13g2_inv_1

.options method=trap klu
.tran {maxstep:.4f}n {stop:.2f}n 0 {maxstep:.4f}n
.control
run
wrdata waves.txt {probes}
.endc
"""


def deck_includes():
    return [spicerun.STDCELLS, DCO_LEVEL]


def expected_counts(input_edges, anchor, samples, modulus=8, start=4):
    """Count expected at each sample: start at the anchor edge, plus one for every later input edge.

    The anchor is the input edge that moved the counter to start (for vpa_div8 the one that
    raised ckv8, count 3 to 4)."""
    input_edges = np.asarray(input_edges, dtype=float)
    if np.isnan(anchor) or anchor not in input_edges:
        raise ValueError("anchor must be one of the input edges")
    samples = np.asarray(samples, dtype=float)
    if np.any(samples < anchor):
        raise ValueError("samples must follow the anchor")
    later = np.searchsorted(input_edges, samples, side="right") - np.searchsorted(input_edges, anchor, side="right")
    return (start + later) % modulus


def sampled_counts(time, bits, moments, level):
    """Binary values of bit waveforms (most significant first) at the given moments."""
    value = np.zeros(len(moments), dtype=int)
    for wave in bits:
        value = 2 * value + (np.interp(moments, time, wave) > level)
    return value


def nearest_changes(changes, moments):
    """Time from the last change before each moment, and from each moment to the next change."""
    changes = np.sort(np.asarray(changes, dtype=float))
    moments = np.asarray(moments, dtype=float)
    before = moments - edges.last_before(changes, moments)
    index = np.searchsorted(changes, moments, side="left")
    after = np.full(moments.shape, np.nan)
    found = index < changes.size
    after[found] = changes[index[found]] - moments[found]
    if np.any(np.isnan(before)) or np.any(np.isnan(after)):
        raise ValueError("every moment needs a change on both sides")
    return before, after


def input_period(waves, vdd, start=WINDOW_START):
    clock = edges.crossings(waves["time"] * 1e9, waves["ckv_d"], vdd / 2, "rise")
    return edges.mean_period(clock[clock >= start])


def analyse(waves, vdd, stop):
    """Errors and timing of one run, with times in ns."""
    time = waves["time"] * 1e9
    half = vdd / 2

    def rising(name, start=WINDOW_START):
        found = edges.crossings(time, waves[name], half, "rise")
        return found[found >= start]

    # periods against the measured input period
    clock = rising("ckv_d", 0.0)
    period = input_period(waves, vdd)
    tolerance = period / 4
    ckv8 = rising("ckv8")
    if (stop - WINDOW_START) / (8 * period) < LEAST_CKV8_PERIODS:
        raise spicerun.SimulationError(f"the window holds under {LEAST_CKV8_PERIODS} ckv8 periods")
    errors = {"ckv8": edges.wrong_periods(ckv8, 8 * period, tolerance, WINDOW_START, stop)}
    for ratio, name in OUTPUTS.items():
        errors[name] = edges.wrong_periods(rising(name), ratio * period, tolerance, WINDOW_START, stop)

    # vpa_q against the input edges counted from the first ckv8 rise, one sample per smp pulse
    if ckv8.size == 0:
        raise spicerun.SimulationError("ckv8 never rises, so no count can be anchored")
    anchor = edges.last_before(clock, ckv8[:1])[0]
    smp = rising("smp", ckv8[0])
    smp = smp[smp + 3 * period + READ_DELAY <= stop]
    every_cks = rising("cks", 0.0)
    if smp.size == 0 or every_cks.size == 0:
        raise spicerun.SimulationError("no smp pulse is retimed in the window")
    following = np.minimum(np.searchsorted(every_cks, smp), every_cks.size - 1)
    paired = (every_cks[following] > smp) & (every_cks[following] - smp <= 2 * period)
    cks = every_cks[following[paired]]
    stray = np.sum((every_cks > smp[0]) & (every_cks <= smp[-1] + 2 * period)) - cks.size
    bits = [waves[name] for name in ("vpa_q[2]", "vpa_q[1]", "vpa_q[0]")]
    found = sampled_counts(time, bits, cks + READ_DELAY, half)
    wanted = expected_counts(clock, anchor, cks)
    errors["vpa_q"] = int(np.sum(found != wanted)) + int(np.sum(~paired)) + int(stray)

    # retimer placement against the count bits
    changes = np.concatenate([edges.crossings(time, waves[name], half, edge)
                              for name in COUNT_BITS for edge in ("rise", "fall")])
    after_count, before_count = nearest_changes(changes, cks)
    ckr = rising("ckr", ckv8[0])
    following = np.searchsorted(ckr, cks)
    if np.any(following >= ckr.size):
        raise spicerun.SimulationError("ckr misses a cks pulse")
    ref_b = edges.crossings(time, waves["ref_b"], half, "rise")
    ref_in = edges.crossings(time, waves["ref_in"], half, "rise")

    return {"period": period, "errors": errors,
            "cks_after_count": float(np.min(after_count)),
            "cks_before_count": float(np.min(before_count)),
            "ckr_after_cks": float(np.mean(ckr[following] - cks)),
            "ref_b_delay": float(np.mean(ref_b - edges.last_before(ref_in, ref_b)))}


def simulate(name, body, includes, probes=PROBES, folder=None):
    folder = Path(folder) if folder else spicerun.workdir()
    spicerun.run(name, spicerun.deck(f"dividers {name}", body, includes), folder)
    waves_file = folder / f"{name}.txt"
    (folder / "waves.txt").replace(waves_file)
    columns = spicerun.read_wrdata(waves_file, len(probes))
    return dict(zip(["time", *probes], columns))


def measure(name, source, includes, vdd, folder=None):
    """Simulate and analyse one clock source, planned from a short run of the source alone."""
    probe = simulate(f"{name}_probe", probe_body(source), includes, ["ckv_d"], folder)
    period = input_period(probe, vdd)
    if period < STEPS_PER_CYCLE * PROBE_STEP:
        raise spicerun.SimulationError(f"{name}: the {period:.3f} ns DCO period is too short for the probe step")
    for _ in range(2):
        shortest, longest = (1 - PLAN_MARGIN) * period, (1 + PLAN_MARGIN) * period
        settings = plan(shortest, longest)
        waves = simulate(name, deck_body(source, **settings), includes, folder=folder)
        period = input_period(waves, vdd)
        if shortest <= period <= longest:
            return analyse(waves, vdd, settings["stop"])
    raise spicerun.SimulationError(f"{name}: the DCO period {period:.3f} ns stays outside the plan")


def main():
    if not (spicerun.ROOT / DCO_LEVEL).exists():
        raise spicerun.SimulationError(f"{DCO_LEVEL} is missing, and this bench drives the dividers from the DCO")
    vdd = spicerun.supply()
    includes = deck_includes()
    results = {code: measure(code, dco_source(level), includes, vdd) for code, level in CODES.items()}
    for code, result in results.items():
        print(f"# {code}: " + ", ".join(f"{name} {count}" for name, count in result["errors"].items()),
              file=sys.stderr)

    top = results["top"]
    print(f"count_errors = {sum(sum(result['errors'].values()) for result in results.values())}")
    print(f"dco_top_mhz = {1e3 / top['period']:.1f}")
    print(f"dco_bottom_mhz = {1e3 / results['bottom']['period']:.1f}")
    print(f"cks_after_count_ps = {1e3 * top['cks_after_count']:.0f}")
    print(f"cks_before_count_ps = {1e3 * top['cks_before_count']:.0f}")
    print(f"ckr_after_cks_ps = {1e3 * top['ckr_after_cks']:.0f}")
    print(f"ref_b_delay_ps = {1e3 * top['ref_b_delay']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"dividers: {error}", file=sys.stderr)
        sys.exit(1)
