# litetdcpll

litetdcpll is an all-digital PLL for IHP SG13G2 that generates the general clock of a low-power SoC
at 1.2 V ±5 % from −40 to 125 °C. A four-stage pseudo-differential ring DCO is locked to a 50 MHz
reference with a frequency control word (FCW) of 9.0 to 12.0 in steps of 1/256, covering 450 to 600 MHz,
and a post-divider of 1, 2 or 4 gives outputs down to 112.5 MHz. The DCO phase is read by a variable
phase accumulator for whole periods and by a power-gated TDC for the fraction: an edge enabler opens a
short window after each reference edge, and an edge-aligner latch then freezes the delay line so that
sense-amplifier flip-flops sample a still state. SystemVerilog logic at reference rate closes a
type-II tracking loop on a switched cap_cmim bank of the DCO. The analog blocks are transistor-level
xschem schematics with hand-written SPICE above them, and the loop is simulated in ngspice with the
logic in Icarus through d_cosim.

## Block diagram

```
ref_in ─► ref_buf ──ref_b──► edge_enabler ──en──► edge_aligner ──► tdc_line ──tap[29:0]──► saff_bank ──tdc_q[29:0]──┐
            ▲  │                │ sclk, smp             ▲ ckv                                                          │
            │  └── cks, ckr ◄── smp retimed on two falling edges of ckv                                                ▼
dco_core ──p/n──► dco_buf ──ckv──┴──────────────────────┘                                                      adpll_core (SV)
   ▲                  └──ckv_d──► vpa_div8 (fast bits sampled on cks) ──vpa_q[2:0], ckv8──────────────────►  ckr, ckv8
   │                           └► post_div ──► clk_out                                                              │
   └────────────── pvt[4:0], acq[4:0], trk[5:0], dco_en; tdc trims cs, va; post_sel ◄──────────────────────────────┘
```

## Results

Every figure below comes from a schematic simulation at the typical corner (tt, 1.2 V, 25 °C), made by
`signoff run signoff/adpll.toml` in `.ci/run` on a fresh clone of this revision. None comes from the
model or from an extraction yet, because neither exists. The same run meets the binding rows of the
dco, tdc, dividers and loop benches at ss_1v14_125c and ff_1v26_m40c as well.

| Figure | Value | Limit | Run |
|---|---|---|---|
| DCO lowest and highest frequency | 289.0 and 910.8 MHz | ≤ 450, ≥ 600 MHz | dco bench |
| PVT band overlap | 38.6 % | ≥ 10 % | dco bench |
| ACQ and TRK step near 600 MHz | 1.196 MHz, 176.3 kHz | plan: ≤ 1.25 MHz, ≤ 200 kHz | dco bench |
| DCO core and buffer power near 600 MHz | 2.98 mW | plan: 3.8 mW | dco bench |
| TDC step after trim | 115.0 ps | 100 to 125 ps | tdc bench |
| TDC span beyond a 450 MHz period | 10.7 steps | ≥ 4 steps | tdc bench |
| TDC current, gated over running, 600 MHz | 0.318 | ≤ 0.333 (plan 0.28) | tdc bench |
| Wrong divider output periods | 0 | 0 | dividers bench |
| Lock wander, last ten reference cycles | 19 ps | ≤ 250 ps | loop bench, settling run |
| Phase error at the end, last ten cycles | 0.998 steps | < 1 step (own row) | loop bench, settling run |
| Cycles from the FCW step to settled | 297 | | loop bench, settling run |
| Count errors of the VPA | 0 | 0 (own row) | loop bench, transistor run |
| Lock wander over the locked cycles | 31.9 ps | ≤ 250 ps (own row) | loop bench, transistor run |
| trk rise after an FCW step of +1/8 | 9.2 codes | ≥ 1 (own row) | loop bench, transistor run |
| Reference spur | −64.4 dBc | ≤ −35 dBc | loop bench, transistor run |
| Power of the analog blocks | 3.56 mW | whole IP ≤ 22 mW | loop bench, transistor run |

The loop bench makes two runs in place of one transistor run until settled, which would take over
half a day a corner (doc/loop_bench.md). The settling run steps the FCW from 12 − 1/16 to 12 and lasts
330 reference cycles, on event stand-ins for the oscillator, dividers, TDC and ref_buf fitted to the
corner's own DCO and TDC runs, with the logic in d_cosim behind its kit cells. The transistor run holds
all nine leaves and the logic for 13 reference cycles, started in lock at FCW 12 and stepped to
12 + 1/8. Rows that need the model, the whole logic or the flow are not measured yet and stand in
`signoff/pending`, as do the unbuilt parts of the design.

## Tools

The project needs these tools on the path, as installed on the build machine:

| Tool | Use |
|---|---|
| `signoff` | sign-off of every row of the specification; only a last line of `SIGNOFF PASS` from `signoff run signoff/adpll.toml` is signed off |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| xschem | netlists of the leaf cells |
| Icarus Verilog 13 | the logic in co-simulation and its unit tests |
| Verilator, Yosys with read_slang | lint and synthesis check of the logic |
| IHP SG13G2 PDK under `$PDK_ROOT` | devices, models and standard cells |
| Python 3 with numpy and pytest | benches, measurements and tests (installed by `make`) |

## Use

```
make loop     # netlists the cells and runs the loop bench at the typical corner
make test     # netlists the cells and runs the tests
```

Both targets install the Python packages they need. `make signoff` runs `signoff run signoff/adpll.toml`
on every bench and corner, and `signoff/pending` lists every row and part that is not met or not built
yet, with its reason.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics |
| spice/ | hand-written levels above the leaves (dco, tdc, analog top, logic interface) |
| rtl/ | SystemVerilog loop logic and the d_cosim wrapper |
| benches/ | bench scripts and measurement code; models/ holds the behavioural stand-ins, dev/ development decks |
| tests/ | pytest for the measurement code and the logic |
| signoff/ | adpll.toml, the locked limits and the pending list |
| doc/ | design review, loop bench and swap notes, design failure notes, plots |
