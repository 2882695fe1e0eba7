# strand-pi

strand-pi is a Tcl kit that gives integrators of the IHP SG13G2 pad macros
(sg13g2_io) proven wire models for the nets between core and pad. Each
core-side net is built as an RC ladder from the per-layer resistance and
capacitance of the kit's technology LEF, reduced to Elmore delays and an
O'Brien-Savarino pi, and written as SPEF. OpenSTA reads it beside the
project's own Liberty of the four pads of the first release (sg13g2_IOPadIn,
sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA and sg13g2_IOPadInOut16mA) and of the
driving buffers. Every figure comes from the project's own ngspice runs on the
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

The compass below gives what the kit offers an integrator today, at
typ_1p2V_3p3V_25C, the one corner that sign-off judges.

| Model | Names and lengths | Written by |
|-------|-------------------|------------|
| Liberty of the four pads and of sg13g2_buf_4 and sg13g2_buf_8 | the cells' own | `make build`, into build/lib |
| SPEF views of the shipped nets | the bench's names, at the reference lengths of each written range | `make build`, into build/views |
| SPEF views of an integrator's own nets | own names, at any length of the written range | `tclsh bin/strandpi net FILE` |
| SDF of the interpolant | not written | listed as plan:sdf |

The design is described in doc/datasheet.rst and its review in
doc/design_review.rst.

## Commands

Both commands install what they use (Debian packages tcl, tcllib, make and
gnuplot-nox, the gnuplot build without X) and need the tools that come with the
machine: ngspice 45, OpenSTA (`sta`), Yosys, the ihp-sg13g2 kit in
`$PDK_ROOT`, and `signoff`.

| Command     | What it does |
|-------------|--------------|
| `make build` | The main job: pad netlists, smoke runs of every pad arc, the buffer and pad Liberty, the proof of every net with its histograms, and the SPEF views, at every corner that sign-off judges, into build/; then `signoff run signoff/strand_pi_release.toml` with `STRANDPI_NETS=all`, so that each pad's bench proves every net of its pad and the rows of the nets outside the CI sample are judged |
| `make test`  | Builds what sign-off reads, runs the unit tests, runs `signoff run signoff/strand_pi.toml` whole on the CI sample (nets/ci_sample.tcl), checks the pending list, and ends with "N passed, N failed" |

Other commands of `tclsh bin/strandpi` are listed in the table below.

| Command | What it does |
|---------|--------------|
| `grid --net nets/NET.tcl --corner typ_1p2V_3p3V_25C` | Picks the reference grid of the net, scans the pi and the stage and pad paths over the dense lengths (a p2c net at every pad slew, with its wire stage and the band of each path), and writes its entry in nets/ci_grid.tcl, which CI reads as it stands |
| `proof --pad PAD ?--nets sample\|all?` | Proves the pad's nets of the CI sample (or all of them) against ngspice, prints the figures over the pad and per net, and writes the error histograms build/report/PAD.CORNER.hist.txt and .png |
| `refine ?--pads PADS? ?--most N?` | Adds index points to each pad arc until bilinear interpolation at every midpoint is within half of max(5%, 2 ps), and prints the rows of the record in lib/strandpi/padlib.tcl |
| `kitref` | Compares the pad Liberty with the kit's sg13g2_io tables, arc by arc |
| `padcheck` | Checks the sg13g2_IOPadInOut16mA tables that sign-off does not simulate (three-state disable and enable, pad to p2c with c2p_en low, the c2p_en capacitance) against the project's own ngspice decks, and times the c2p to pad to p2c chain in OpenSTA against ngspice |
| `routes --pad sg13g2_IOPadOut4mA` | Compares OpenSTA's slews under each of its delay calculators, and with the project's CCS driver tables, against stage.sp at the unseen points of the written range |
| `net FILE ?--out DIR? ?--signoff DIR?` | Writes the view of an integrator's own net, described in the design net file FILE, with its report, to DIR/NAME.spef and DIR/NAME.txt (default build/net), or refuses it (see below) |

## OpenSTA route

The kit's OpenSTA script, sta/stages.tcl, sets the delay calculator
dmp_ceff_elmore and reads the project's buffer and pad Liberty beside the
written SPEF. The table below lists what the kit claims through OpenSTA and
the sign-off row that judges each claim against ngspice. Every claim holds for
a straight ramp at the path's start, which is the driver's input, or the pad
pin for the p2c paths and the wire stage, because the decks drive those pins
with such ramps (the datasheet, section 5).

| Claim | Row | Bound |
|-------|-----|-------|
| Delay from the driver's input through the written view to every sink, and on through the sink's reading arc | stage_path_pct | 10% of the path delay |
| Delay from the driver's input through the view and the pad to its pad pin | pad_path_pct | 10% of the path delay |
| Slew at the pad pin at the end of that path, both edges | pad_slew_excess | max(5%, 2 ps) |
| Delay from the pad pin through the pad's receiver and the view to every sink, and on through the sink's reading arc, outside the left-out band of pad slews | p2c_path_pct | 10% of the path delay |
| Delay from the p2c pin to every sink pin (the wire stage), at every pad slew | wire_stage_excess | max(5%, 2 ps) |

Other input edges of the same slew are not covered. With a core cell's edge
at the buffer's input, the rising path to the pad pin of out4ma_c2p fails the
10% bound at the top of its written range. The receivers of sg13g2_IOPadIn
and sg13g2_IOPadInOut16mA trip well below 50% of the pad swing, where the p2c
arcs are timed, so a p2c path delay depends on how the pad pin approaches its
rail. A pad edge of another shape with the same 10/90 slew, such as another
chip's output driver or an RC edge, moves a p2c path far past 10%, and such
paths fail the bound on both edges.

OpenSTA's own slews at a net's driver pin and sink pins are not claimed. They
are a property of OpenSTA 3.1.0's delay calculators, not of the kit's models:
no calculator holds them within max(5%, 2 ps) at any unseen point of the
written range, and doc/datasheet.rst (section 10) gives each route's
measured error. The models' own slews are claimed and gated in ngspice
(interp_excess and pi_excess). A sink slew matters to timing only through the
arc that reads it, so every path runs on through it, each side at its own
slews. At a sg13g2_buf_1 sink the path ends at its output X, loaded with
23.4 fF. At a sg13g2_dfrbp_1 D it ends at the arrival plus the setup
requirement of the kit's stdcell Liberty at the D slew, with the clock pin's
slew held at 18.6 ps. The setup value is read from the library, so only its
change with the D slew enters the error. OpenSTA times both sink cells with
the kit's stdcell Liberty.

An arc into a bidirectional pin, such as c2p to pad of
sg13g2_IOPadInOut16mA, is characterised with its load index as the total net
capacitance, because OpenSTA adds the pin's own capacitance (0.178 pF, measured
with the driver off) to the load of its own driver. Each run loads the pad
with the index less that capacitance.

OpenSTA takes the c2p pin of a pad as one linear capacitor, though the pin
draws less than half its charge before its own 50% point. The pad Liberty
writes the c2p capacitance of sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA two
thirds of the way from the charge to the 50% point to the whole-swing charge
(36.04 fF on the rise and 36.78 fF on the fall, against 40.36 fF), which
holds the path to c2p on short nets. doc/datasheet.rst (section 3) gives the
routes that were measured.

The library has no arc from c2p to p2c of sg13g2_IOPadInOut16mA. OpenSTA
times it as the chain c2p to pad to p2c through the bidirectional pin, and
only once `sta::set_bidirect_inst_paths_enabled 1` is set. The chain stands
for the arc, and chain_path_pct holds it within 10% of one ngspice run of
the pad with its driver on.

## Written range

SPEF is written only over each net's written range, where every stage and
pad path held 10% at both end slews of a dense scan, and up to the pi's
reach. The p2c nets are scanned at every slew of the pad-slew index instead
(see below). The table below gives the ranges at typ_1p2V_3p3V_25C (run:
`tclsh bin/strandpi grid --net nets/NET.tcl --corner typ_1p2V_3p3V_25C`).

| Net | Written range | What ends it |
|-----|---------------|--------------|
| out4ma_c2p | 20 to 1737 um | the pad table's straight ramp above |
| out30ma_c2p | 20 to 1737 um | the pi's reach |
| inout16ma_c2p | 20 to 3125 um | the pi's reach |
| inout16ma_c2p_en | 20 to 3125 um | the pi's reach |
| in_p2c | 20 to 763 um | OpenSTA's wire stage to the flip-flop above (1.12 of max(5%, 2 ps) at 858 um) |
| inout16ma_p2c | 20 to 763 um | the same as in_p2c |

A p2c path is timed from 50% of the pad pin's swing. The pad's receiver trips
well below that on the rise, so the rising path delay goes from positive at a
0.12 ns pad slew to negative at 3.5 ns and passes zero in between, where no
model holds 10% of it. That band of pad slews is left out of the claim for
the rising paths. The table below gives it for both p2c nets, as frozen in
nets/ci_grid.tcl. A length between two rows takes the wider band of both.
The falling paths have no band, and inside a band the wire stage, the part
that the view decides, is still claimed.

| Length (um) | Flip-flop D path, rise (ns) | sg13g2_buf_1 X path, rise (ns) |
|-------------|-----------------------------|--------------------------------|
| 20 to 40.5 | 0.75 to 1.5 | 0.6 to 1.5 |
| 45.5 to 51.2 | 0.75 to 1.5 | 0.75 to 1.5 |
| 57.6 to 166 | 0.9 to 1.5 | 0.75 to 1.5 |
| 186 to 265 | 0.9 to 1.5 | 0.9 to 1.5 |
| 298 to 537 | 0.9 to 1.5 | 0.9 to 1.8 |
| 603 to 763 | 0.9 to 1.8 | 0.9 to 1.8 |

Every end and both bands stand in signoff/pending with their measured errors
(doc/datasheet.rst, section 4).

## Integrator's own nets

An integrator describes each core-to-pad net of the chip in a design net
file and runs `tclsh bin/strandpi net FILE`. The file names the shipped net
that it follows and the corner, and gives the net, its driver, pad and sinks
under the chip's own names, with every piece of wire and every via as routed.
The command writes the view of that net at its own length, under those names,
and a short report beside it. It runs no ngspice: the ladder is built and
reduced at the exact length with the sink pin capacitances of the run cache,
and the view is the reduced D_NET inside the net's pi window and the coarse
ladder outside it, as the benches judge them. The example below
(tests/cases/net/tx_data.tcl) follows out4ma_c2p at a trunk length of
812.5 um.

```tcl
follows  out4ma_c2p
corner   typ_1p2V_3p3V_25C
net      tx_data
driver   {instance u_tx_buf cell sg13g2_buf_4 input A output X}
pad      {instance u_pad_tx cell sg13g2_IOPadOut4mA pin c2p}

pieces {
    {from u_tx_buf:X to tx_v1        via Via1 cuts 2}
    {from tx_v1      to tx_v2        via Via2 cuts 2}
    {from tx_v2      to tx_tap       layer Metal3 width 0.20 length 10}
    {from tx_tap     to u_pad_tx:c2p layer Metal3 width 0.20 length 802.5}
    {from tx_tap     to reg_m3       layer Metal3 width 0.20 length 50}
    {from reg_m3     to reg_m2       via Via2 cuts 2}
    {from reg_m2     to u_tx_reg:D   via Via1 cuts 2}
}

sinks {
    {instance u_pad_tx cell sg13g2_IOPadOut4mA pin c2p}
    {instance u_tx_reg cell sg13g2_dfrbp_1     pin D}
}
```

Only the pieces whose length is L or L-N in the shipped net file follow the
trunk (in out4ma_c2p, the piece from the tap to the pad, L-10), and every
other piece must match the shipped one. The command refuses the net, names
the file, the field and the reason, and writes nothing, in the cases below.
An older output of the same name is deleted, so none is left behind as if
new.

- The driver cell or pins, the pad cell or pin, or the sink cells and pins differ from the shipped net, or a sink is missing or added.
- A piece's layer, width, via or cut count, or a fixed length differs (by more than 0.001 um), or the branch shape differs. Each sink must be reached through the same chain of pieces, each pair of sinks must part after the same number of pieces, and no piece may lead to no sink.
- The trunk length L lies outside the shipped net's written range at the corner (the message gives the range).
- The corner is not a corner of the kit, or sign-off does not judge it (signoff/strand_pi_release.toml).
- No sign-off run has judged the shipped net at that corner with the written range of nets/ci_grid.tcl and on the project Liberty as it stands, a figure of the net (interp, pi and its paths) is missing from the bench's output or judged by no row, or a row that covers it did not pass. The latest report that judged the net is taken, from build/signoff/strand_pi_release or build/signoff/strand_pi, so `make build` (or `make test`) must have run.
- A field is missing, unknown or garbled, or a name is not a flat name as OpenSTA gives it (letters, digits, _, . and $, with [N] indices, such as `u_io.u_pad[3].pad` or `gpio_out[3]`). Such names are escaped in the SPEF, a trailing index kept as a bus bit. Hierarchical names (with /) are refused, so the netlist must be flattened.

The report (DIR/NAME.txt) names the shipped net, L, the written range, the pi
window and the form written, the sign-off rows that cover the net with this
net's figures and the run that made them, and what is not claimed: OpenSTA's
own slews, the left-out band of each rising p2c path at that length, pad
paths at a pad-pin load other than the benches' 0.5 pF, and SDF.

The views are read into OpenSTA by sta/read_views.tcl, which is sourced
after read_verilog, before any library is read, with the settings below, as
in tests/cases/net/chip.tcl.

| Setting | Value |
|---------|-------|
| strand_pi_corner | the corner of the views, e.g. typ_1p2V_3p3V_25C |
| strand_pi_top | the design's top module, which the script links |
| strand_pi_views | the SPEF files written by `strandpi net` |
| strand_pi_extra_liberty | the design's other Liberty files, if any |

The script reads the kit's stdcell Liberty first, because OpenSTA takes input
port slews at the thresholds of the first library read (20/80), and then the
design's other Liberty files. It reads the project's pad Liberty next and the
project's buffer Liberty last, because OpenSTA links a cell to the first
library that holds it but times it with the last one read. The kit's
sg13g2_io Liberty must not be read beside the project's pad Liberty. The
script then links the top, reads each view after checking that it was
written at the same corner, and sets dmp_ceff_elmore. Any OpenSTA line that
begins with Warning or Error in these steps stops it with a Tcl error, so a
view that does not match the design (OpenSTA's Warning 1650, net not found)
is never dropped silently. It also stops when the design's net has a pin
that the view leaves out, which OpenSTA would time with no wire. A SPEF read
later (an extracted chip, for instance) replaces the views on the nets that
it holds, so `strand_pi::read_views` must be called again after it.

A pad port's input transition is taken at 20/80 and OpenSTA converts it to
the pad Liberty's 10/90 at the pad pin, so 600 ps becomes 800 ps. The report
gives each left-out band of a p2c net both as 10/90 slews at the pad pin and
as the input transition on the pad port that leads to them.

The worked example runs from the kit's folder after `make build`:

```sh
tclsh bin/strandpi net tests/cases/net/tx_data.tcl
sta -no_init -exit tests/cases/net/chip.tcl
```

The first report of chip.tcl times the path from din through u_tx_buf, the
view of tx_data and u_pad_tx to the pad port pad_tx (0.1 ns input
transition, 0.5 pF on pad_tx), as below (CI runs the same steps after its
sign-off run, `make test`).

```
     Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------
   0.005    0.100    0.000    0.500 ^ din (in)
            0.100    0.000    0.500 ^ u_tx_buf/A (sg13g2_buf_4)
   0.117    0.125    0.167    0.667 ^ u_tx_buf/X (sg13g2_buf_4)
            0.185    0.031    0.698 ^ u_pad_tx/c2p (sg13g2_IOPadOut4mA)
   0.500    0.600    1.160    1.858 ^ u_pad_tx/pad (sg13g2_IOPadOut4mA)
            0.450    0.000    1.858 ^ pad_tx (inout)
                              1.858   data arrival time
```

At 536.5 um, a reference length, the same net under these names gives
exactly the arrivals of the bench's own view under the bench's names at the
driver pin, both sink pins and the pad pin, both edges (tests/net.test,
net-5.1).

## Sign-off

The project needs the machine's `signoff` command, configured in
signoff/strand_pi.toml, which includes the specification's locked bounds in
signoff/strand_pi.limits.toml. The main job's signoff/strand_pi_release.toml
includes that configuration and the locked rows of inout16ma_p2c in
signoff/strand_pi_release.limits.toml. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists
every part of the specification not built yet and every known miss. No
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

## Histograms

Each proof bench writes the error histograms of its pad, as text and as a PNG
drawn by gnuplot, to build/report/PAD.CORNER.hist.txt and .png, with the bound
marked. `tclsh bin/strandpi proof --pad sg13g2_IOPadIn --nets all` makes
them for one pad, and `make build` for every pad. The PNGs are not committed.

## Figures

The table below gives the figures of each net at typ_1p2V_3p3V_25C (run:
`signoff run signoff/strand_pi.toml`, whose benches run `tclsh bin/strandpi
proof --pad PAD` on the CI sample, and `tclsh bin/strandpi proof --pad
sg13g2_IOPadInOut16mA --nets all` for inout16ma_p2c).
interp, pi, the pad pin slew and the wire stage are worst errors over
max(5%, 2 ps), so 1 is the bound; the paths are percent of the path delay,
bound 10%, and every path runs on through its sink's reading arc.

| Net | interp_excess | pi_excess | stage_path_pct | pad_path_pct or p2c_path_pct | pad_slew_excess or wire_stage_excess | ngspice runs (dense grid) |
|-----|---------------|-----------|----------------|------------------------------|--------------------------------------|---------------------------|
| out4ma_c2p | 0.707 | 0.888 | 8.53% | 9.50% | 0.005 | 146 (336) |
| out30ma_c2p | 0.981 | 0.715 | 7.28% | 6.64% | 0.876 | 137 (336) |
| inout16ma_c2p | 0.729 | 0.691 | 8.86% | 1.74% | 0.254 | 127 (336) |
| inout16ma_c2p_en | 0.769 | 0.744 | 5.65% | judged to the c2p_en pin | none | 137 (336) |
| in_p2c | 0.564 | 0.711 | none | 4.31% | 0.874 | 181 (624) |
| inout16ma_p2c | 0.565 | 0.711 | none | 4.31% | 0.874 | 181 (624) |

The pad pin slew of inout16ma_c2p is taken with c2p_en tied high in the
netlist. With c2p_en driven from logic and held high by set_case_analysis, as
on a chip, OpenSTA keeps the larger of the slews of the c2p to pad and
c2p_en to pad arcs at the pad pin.

Other figures are given in the table below.

| Figure | Value | Bound | Run |
|--------|-------|-------|-----|
| pad_kit_median_pct, the kit's sg13g2_io tables against the pad Liberty | 6.93%, the disable arc apart | at most 25% | `signoff run signoff/strand_pi.toml`, check spec |
| padcheck_excess, the sg13g2_IOPadInOut16mA tables that sign-off does not simulate, at one grid point and one between | 0.088 (pad to p2c with c2p_en low, cell_rise between points) | at most 1 | `signoff run signoff/strand_pi.toml`, bench padcheck |
| padcheck_cap_ratio and padcheck_cap_pct, the c2p_en capacitance | 1.0006 and 0.063% | at most 1.35 and 1% | the same |
| chain_path_pct, c2p to pad to p2c of sg13g2_IOPadInOut16mA in OpenSTA | 3.12% (fall; 2.03% rise) at 0.25 ns and 2.5 pF | at most 10% | the same |
| buffer and pad Liberty tables against sign-off's own runs | 54 of 54 items pass | max(5%, 2 ps) | `signoff run signoff/strand_pi.toml`, check arcs |
| pi_swap and r_times_1000 | caught on delay by pi_delay_excess on the out4ma bench, 14.10 and 7.59 | above 1 | `signoff run signoff/strand_pi.toml`, check faults |
| kit median error of the buffer Liberty (buf_4 and buf_8) | 5.98% over 600 entries, buf_8 furthest at 6.22% | at most 25% (plain netlists) | `make test`, check reference |
| OpenSTA's slews at the nets' pins against ngspice, under dmp_ceff_elmore | sta_slew_excess 3.23 to 5.57 over the five nets of the CI sample | not claimed | the proof |
| c2p waveform 10/90 over 20/80 | 1.373 to 1.697 over the four written nets, where OpenSTA scales by 80/60 | | `strandpi routes` |
| CCS charge at 1.885 ns, 0.72 pF | within 0.16% (rise) and 0.08% (fall) of C times the swing | 2% | tests/charlib.test, charlib-run-1.1 |
| worst path left out of out4ma_c2p | 10.30% at 1953 um (the failing length), 12.15% at 3953 um | listed in signoff/pending | the proof |
| worst path inside the left-out band of the p2c nets | 202.2% (6.22 ps) at 147 um, 1.14 ns; 11.03 ps (9.8%) at the grid scan's worst point | listed in signoff/pending | the proof; `strandpi grid` |
| worst whole path through a flip-flop's setup, c2p nets | 2.81% (out4ma_c2p) and 2.23% (out30ma_c2p) | 10% | the proof |
| OpenSTA's arrivals at the p2c sink pins from the pad pin | 0.0 to 9.9 ps over delays from -558 to +1828 ps, in_p2c written range | printed, not gated | `strandpi proof --pad sg13g2_IOPadIn` |
| setup term of the kit's sg13g2_dfrbp_1 table at a 300 ps D slew | within 0.01 ps of OpenSTA's own setup check, both edges | | tests/setup.test |
| CI on 2 cores | 40 min 12 s, 735 passed, 0 failed, commit db97c85 | 60 minutes | `bash .ci/run` on a fresh clone with `taskset -c 0,1`, empty HOME |

The CI sample (nets/ci_sample.tcl) holds one bench a pad, and CI proves five
nets: out4ma_c2p, out30ma_c2p, inout16ma_c2p with inout16ma_c2p_en, and
in_p2c. inout16ma_p2c, which has the same receiver path as in_p2c, is proved
by the main job only, whose signoff/strand_pi_release.toml judges its rows;
its runs take about three times those of in_p2c.
