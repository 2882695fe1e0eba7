# strand-pi

strand-pi is a Tcl kit that gives integrators of the IHP SG13G2 pad macros
(sg13g2_io) proven wire models for the nets between core and pad. Each
core-side net is built as an RC ladder from the per-layer resistance and
capacitance of the kit's technology LEF, reduced to Elmore delays and an
O'Brien-Savarino pi, and written as SPEF that OpenSTA reads beside the shipped
sg13g2_io Liberty. Every figure comes from the project's own ngspice runs on
the kit's transistor netlists, and every model is compared with direct ngspice
runs at points that no fit saw.

The first net built is sg13g2_buf_4 driving Metal3 (0.20 um) to the c2p pin of
sg13g2_IOPadOut4mA, with a 50 um branch to an sg13g2_dfrbp_1 D pin near the
driver, at typ_1p2V_3p3V_25C. The design is described in doc/datasheet.rst and
its review in doc/design_review.rst.

## Commands

Both commands install what they use (Debian packages tcl, tcllib
and make) and need the tools that come with the machine: ngspice 45, OpenSTA
(`sta`), the ihp-sg13g2 kit in `$PDK_ROOT`, and `signoff`.

| Command     | What it does |
|-------------|--------------|
| `make build` | The main job: pad netlists, the driver Liberty, smoke runs, the proof and the SPEF views of the shipped nets at every corner that sign-off judges, into build/ |
| `make test`  | Builds what sign-off reads, runs the unit tests, runs `signoff run signoff/strand_pi.toml` whole, checks the pending list, and ends with "N passed, N failed" |

`strandpi grid --net nets/out4ma_c2p.tcl --corner typ_1p2V_3p3V_25C` picks the
reference grid and scans the pi, and writes nets/ci_grid.tcl, which CI reads
as it stands. `strandpi routes --pad sg13g2_IOPadOut4mA` compares OpenSTA's
slews under each of its delay calculators, and with the project's CCS driver
tables, against stage.sp at the unseen points.

## OpenSTA route

The kit's OpenSTA script, sta/stages.tcl, sets the delay calculator
dmp_ceff_elmore. Of the routes that OpenSTA 3.1.0 offers it gave the lowest
worst slew error on the written views, and the CCS calculators ccs_ceff and
prima did worse with the project's own CCS tables (doc/datasheet.rst, section
9). No route holds OpenSTA's slews within max(5%, 2 ps) at any unseen point,
so the kit claims OpenSTA's delays through its views and not its slews. The
miss stands in signoff/pending as plan:sta_slew.

## Sign-off

The project needs the machine's `signoff` command, configured in
signoff/strand_pi.toml, which includes the specification's locked bounds in
signoff/strand_pi.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which lists
every part of the specification not built yet and every measured miss. No
accuracy row stands there; CI fails if one does.

## Kit work-rounds

The shipped sg13g2_io netlist does not run in ngspice 45. The project writes
its own pad netlist, build/netlists/CORNER/PAD.sp, in which every dantenna and
dpantenna instance calls a copy of the kit's diode models with transit time
tt = 0, and sub! of sg13g2_SecondaryProtection is tied to iovss. The pads are
otherwise simulated as shipped. The diodes are reverse-biased in normal
operation. On the sg13g2_IOPadOut4mA c2p to pad arc (0.5 pF, 20 ps input) the
other work-round, the kit's tt with the diodes' series resistance set to 0,
gives delays 1.44% (rise) and 1.40% (fall) longer, and a tenth or a hundredth
of the kit's tt moves them by at most 0.015 ps from tt = 0 (run:
`tclsh tests/cases/diode_effect.tcl`). With the kit's own models the rising
run stops with "Timestep too small" at the antenna diode and the falling run
crawls.

## Figures

The table below gives the figures of the first net at typ_1p2V_3p3V_25C and
the run that made each. The sign-off figures are those of `make test` on a
fresh clone (build/signoff/strand_pi/report.json), which `tclsh bin/strandpi
proof --pad sg13g2_IOPadOut4mA` prints as well.

| Figure | Value | Bound | Run |
|--------|-------|-------|-----|
| interp_excess | 0.576 (2.88%, 3.04 ps) | at most 1 | `make test`, check spec |
| pi_excess | 0.799 (3.99%, 8.09 ps) | at most 1 | `make test`, check spec |
| stage_path_pct | 8.33% | at most 10% | `make test`, check spec |
| pi_swap and r_times_1000 | pi_excess 12.5 and 15.8 | caught above 1 | `make test`, check faults |
| kit median error of the buf_4 Liberty | 5.5% | at most 25% (plain netlists) | `make test`, check reference |
| pi window | 1373 to 3125 um | | `strandpi grid` on nets/out4ma_c2p.tcl |
| ngspice runs of the proof | 62 | 336 stage decks for the dense 48 x 7 grid | the proof |
| OpenSTA slews against ngspice | 20.9% worst (sta_slew_excess 4.18), 2.38 at the best point | none; listed in signoff/pending | the proof and `strandpi routes` |
| c2p waveform 10/90 over 20/80 | 1.389 to 1.567, where OpenSTA scales by 80/60 | | `strandpi routes` |
| CCS charge at 1.885 ns, 0.72 pF | within 0.16% (rise) and 0.08% (fall) of C times the swing | 2% | tests/charlib.test, charlib-run-1.1 |
| path to the near flip-flop past the reach | 12.2% | left out; listed in signoff/pending | the proof |
| CI on 2 cores | 3 min 43 s | 60 minutes | `bash .ci/run` on a fresh clone with `taskset -c 0,1` |

The allowance of each error is max(5% of the reference, 2 ps), and an excess
figure is the worst error over its allowance.
