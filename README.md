# strand-pi

strand-pi is a Tcl kit that gives integrators of the IHP SG13G2 pad macros
(sg13g2_io) proven wire models for the nets between core and pad. Each
core-side net is built as an RC ladder from the per-layer resistance and
capacitance of the kit's technology LEF, reduced to Elmore delays and an
O'Brien-Savarino pi, and written as SPEF. OpenSTA reads it beside the
project's own Liberty of the four pads of the first release (sg13g2_IOPadIn,
sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA and sg13g2_IOPadInOut16mA) and of the
driving buffer. Every figure comes from the project's own ngspice runs on the
kit's transistor netlists, and every model is compared with direct ngspice
runs at points that no fit saw.

The six core-side nets of the four pads are built at typ_1p2V_3p3V_25C, each
on Metal3 at 0.20 um from 20 um to 5000 um (nets/*.tcl). The table below
lists them.

| Net | Driver | Sinks |
|-----|--------|-------|
| out4ma_c2p | sg13g2_buf_4 X | sg13g2_IOPadOut4mA c2p, and sg13g2_dfrbp_1 D on a 50 um branch near the driver |
| out30ma_c2p | sg13g2_buf_8 X | sg13g2_IOPadOut30mA c2p, and sg13g2_dfrbp_1 D on a 50 um branch near the driver |
| inout16ma_c2p | sg13g2_buf_4 X | sg13g2_IOPadInOut16mA c2p, with c2p_en high |
| inout16ma_c2p_en | sg13g2_buf_4 X | sg13g2_IOPadInOut16mA c2p_en, with c2p low |
| in_p2c | sg13g2_IOPadIn p2c, its pad pin driven | sg13g2_dfrbp_1 D, and sg13g2_buf_1 A on a 50 um branch near the pad |
| inout16ma_p2c | sg13g2_IOPadInOut16mA p2c, driver off | sg13g2_dfrbp_1 D, and sg13g2_buf_1 A on a 50 um branch near the pad |

The design is described in doc/datasheet.rst and its review in
doc/design_review.rst.

## Commands

Both commands install what they use (Debian packages tcl, tcllib, make and
gnuplot-nox, the gnuplot build without X) and need the tools that come with the
machine: ngspice 45, OpenSTA (`sta`), Yosys, the ihp-sg13g2 kit in
`$PDK_ROOT`, and `signoff`.

| Command     | What it does |
|-------------|--------------|
| `make build` | The main job: pad netlists, smoke runs of every pad arc, the buffer and pad Liberty, the proof of every net with its histograms, and the SPEF views, at every corner that sign-off judges, into build/; then `signoff run signoff/strand_pi.toml` with `STRANDPI_NETS=all`, so that each pad's bench proves every net of its pad |
| `make test`  | Builds what sign-off reads, runs the unit tests, runs `signoff run signoff/strand_pi.toml` whole on the CI sample (nets/ci_sample.tcl), checks the pending list, and ends with "N passed, N failed" |

Other commands of `tclsh bin/strandpi` are listed in the table below.

| Command | What it does |
|---------|--------------|
| `grid --net nets/NET.tcl --corner typ_1p2V_3p3V_25C` | Picks the reference grid of the net, scans the pi and the stage and pad paths over the dense lengths, and writes its entry in nets/ci_grid.tcl, which CI reads as it stands |
| `proof --pad PAD ?--nets sample\|all?` | Proves the pad's nets of the CI sample (or all of them) against ngspice, prints the figures over the pad and per net, and writes the error histograms build/report/PAD.CORNER.hist.txt and .png |
| `refine ?--pads PADS? ?--most N?` | Adds index points to each pad arc until bilinear interpolation at every midpoint is within half of max(5%, 2 ps), and prints the rows of the record in lib/strandpi/padlib.tcl |
| `kitref` | Compares the pad Liberty with the kit's sg13g2_io tables, arc by arc |
| `routes --pad sg13g2_IOPadOut4mA` | Compares OpenSTA's slews under each of its delay calculators, and with the project's CCS driver tables, against stage.sp at the unseen points of the written range |

## OpenSTA route

The kit's OpenSTA script, sta/stages.tcl, sets the delay calculator
dmp_ceff_elmore and reads the project's buffer and pad Liberty. No route of
OpenSTA 3.1.0 holds its slews within max(5%, 2 ps) at any unseen point of
the written range (doc/datasheet.rst, section 10), so the kit claims OpenSTA's
delays through its views and not its slews. The miss stands in
signoff/pending as plan:sta_slew.

## Written range

SPEF is written for out4ma_c2p from 236 um to 1953 um. Below that OpenSTA
takes the c2p pin as a linear capacitance and is about 10 ps slow at the
fastest input slew, and above it the pad's table misses the slow tail of the
c2p waveform on the whole path to the pad pin. Both ends stand in
signoff/pending with their errors (doc/datasheet.rst, section 4).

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
| interp_excess | 0.761 (3.80%, 4.01 ps) | at most 1 | `make test`, check spec |
| pi_excess | 0.888 (4.44%, 9.01 ps) | at most 1 | `make test`, check spec |
| stage_path_pct | 9.47% | at most 10% | `make test`, check spec |
| pad_path_pct | 9.11% (153 ps) | at most 10% | `make test`, check spec |
| pad_kit_median_pct, the kit's sg13g2_io tables against the pad Liberty | 6.49% over 1248 points, the disable arc apart | at most 25% | `make test`, check spec |
| buffer and pad Liberty tables against sign-off's own runs | 45 of 45 items pass | max(5%, 2 ps) | `make test`, check arcs |
| pi_swap and r_times_1000 | pi_excess 14.1 and 15.8 | caught above 1 | `make test`, check faults |
| kit median error of the buf_4 Liberty | 5.5% | at most 25% (plain netlists) | `make test`, check reference |
| pi window | 1373 to 3125 um | | `strandpi grid` on nets/out4ma_c2p.tcl |
| written range | 236 to 1953 um | stage and pad paths within 10% at both end slews | `strandpi grid` on nets/out4ma_c2p.tcl |
| ngspice runs of the proof | 108 | 336 stage decks for the dense 48 x 7 grid | the proof |
| ngspice runs of the pad Liberty at typ | 444, 24.4 CPU minutes | | ngspice times of the typ grid's runs, summed |
| OpenSTA slews against ngspice | 21.3% worst (sta_slew_excess 4.25), 2.96 at the best point | none; listed in signoff/pending | the proof and `strandpi routes` |
| c2p waveform 10/90 over 20/80 | 1.415 to 1.553, where OpenSTA scales by 80/60 | | `strandpi routes` |
| CCS charge at 1.885 ns, 0.72 pF | within 0.16% (rise) and 0.08% (fall) of C times the swing | 2% | tests/charlib.test, charlib-run-1.1 |
| path below the written range | 12.1% at 28.9 um, 10.2% at the failing length 210 um | left out; listed in signoff/pending | the proof |
| path above the written range | 10.1% at the failing length 2197 um, 13.5% at 3953 um | left out; listed in signoff/pending | the proof |
| CI on 2 cores | 16 min 22 s (the pad Liberty 617 s, its smoke runs 62 s) | 60 minutes | `bash .ci/run` on a fresh clone with `taskset -c 0,1`, empty HOME, commit 814fda7 |

The allowance of each error is max(5% of the reference, 2 ps), and an excess
figure is the worst error over its allowance.
