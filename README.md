# ramsense

ramsense is a fully differential transimpedance amplifier on IHP SG13G2 with
sg13_hv MOS, for the inductor current-sense path of a power-management chip.
It turns the differential current of a sense-FET mirror (full scale ±100 uA)
into ±1 V for a loop comparator and a housekeeping ADC, with a 10 kohm rppd
feedback resistor setting the transimpedance. Its main figure is the DC shift
of its differential output while a 200 mVpp tone rides on its supply.

## 1. Design

The amplifier is two cascaded symmetric source cross-coupled stages. In each
stage PMOS and NMOS source followers drive the gates of a cross-coupled core,
whose four class-AB branch currents are mirrored onto two push-pull outputs,
so rising and falling slew come from copies of the same currents. Stage 2
carries RC Miller compensation. Each stage has a CMFB loop with a resistive
sense and an NMOS error pair, a fixed PMOS pull-up Icm on each output and
steered NMOS pull-downs, so the common mode is held in both directions even
with the cores off. The bias block mirrors IBIAS to the gate lines PB and NB,
bypasses them to the rails, and divides the supply into VCM1 = 0.50·VDD and
VOCM = 0.55·VDD through filters near 290 kHz (hand calculation in the bias
netlist).

```
              Cf 1.5 pF            Rf 10 kohm
        +--------||---------+ +-----/\/\/\-----+
        |                   | |                |
IINP ---+--[ stage1 ]===[ stage2, Rz, Cc ]-----+--- OUTN
IINN ---+--[        ]===[                ]-----+--- OUTP
        |      |  CMFB1 (VCM1)  |  CMFB2 (VOCM) |
        +------||--- mirror image: Rf, Cf from OUTP to IINN
               |                |
        [ bias: IBIAS mirrors PB, NB, VCM1 / VOCM divider ]
```

The blocks are hand-written SPICE subcircuits in cells/, one a file, and
every leaf block is drawn. Sign-off simulates stage 1, stage 2 and both CMFB
blocks from the project's own capacitance-only extraction with parallel
fingers merged (`make reduced`, section 7.2 of doc/design_notes.rst), and
the bias and feedback blocks from its own. A Verilog-A model of the whole amplifier
(model/ramsense.va, doc/model.rst)
takes its parameters from transistor runs at each corner, and the
datasheet is doc/datasheet.rst.

| Block | Ports | Contents | View |
|---|---|---|---|
| ramsense_stage1 | VDD VSS INP INN OUTP OUTN PB NB CMC | followers 20 uA, core 40 uA, mirrors k1 = 1, Icm 10 uA | drawn, 4,356 um² |
| ramsense_stage2 | VDD VSS INP INN OUTP OUTN PB NB CMC | followers 30 uA, core 60 uA, mirrors k2 = 3 with cascoded NMOS, Icm 80 uA, Rz 1.3 kohm, Cc 2 pF | drawn, 41,174 um² |
| ramsense_cmfb1 | VDD VSS OUTP OUTN VCM1 NB CMC | 1.5 Mohm rhigh sense, 20 uA error pair | drawn, 3,587 um² |
| ramsense_cmfb2 | VDD VSS OUTP OUTN VOCM NB CMC | 100 kohm rppd sense, 160 uA error pair | drawn, 7,667 um² |
| ramsense_bias | VDD VSS IBIAS PB NB VCM1 VOCM | IBIAS mirrors, 3 pF bypasses, 328 kohm divider | drawn, 12,998 um² |
| ramsense_feedback | IINP IINN OUTP OUTN VSS | Rf 10 kohm as four rppd units of 4 um × 38.35 um a side, Cf 1.5 pF as two cap_cmim units a side | drawn, 6,176 um² |
| ramsense_amp | VDD VSS INP INN OUTP OUTN PB NB VCM1 VOCM | stage1, cmfb1, stage2, cmfb2 | level |
| ramsense | VDD VSS IINP IINN OUTP OUTN IBIAS | amp, feedback, bias | level |

The sign convention is V(OUTP) − V(OUTN) = +Rf × (I into IINP − I into IINN).

In the chopper-stabilised mode (CHOP high) the continuous amplifier stays the
signal path, and a null loop removes its offset. A modulator chops the input
error V(IINP) − V(IINN) into an auxiliary transconductor, whose demodulated
current is integrated on 1.4 pF a side during two-cycle windows. Once a chop
period a T-switch sample-and-hold passes the integrated voltage to a
common-mode-neutral null port (complementary pairs with equal tails) on the
stage-1 outputs MIDP and MIDN. The chopper logic (rtl/ramsense_chopper.sv,
sg13g2 stdcells on VDDD) sets the slot table, six level shifters take its
outputs to VDD, and a watchdog drops EN, resets the integrator, opens the
modulator and turns the null port off when the clock stops. With CHOP low,
VDDD absent or no clock, every switch is open and the port is off, so the
amplifier is the continuous one. The loop gain a sample is about 0.69 at tt
(doc/null_loop.rst), and the blocks are in doc/aux.rst and doc/null.rst.

```
                +------------------ main amplifier (unchanged) -------------+
IINP/IINN ------+--[ stage1 ]--MIDP/MIDN--[ stage2 ]-- OUTP/OUTN            |
      |                         ^                                           |
      |                         | null current, common-mode neutral         |
   [ modulator ]-->[ aux Gm ]-->[ demod ]-->[ Cint ]-->[ S/H ]-->[ null port ]
        PHAG/PHBG                 DMA/DMB      reset EN     SMP       EN
           ^                         ^             ^          ^        ^
           +------ level shifters (VDDD to VDD), clock watchdog -------+
                                     ^
             [ ramsense_chopper, sg13g2 stdcells on VDDD ] <-- CLK, CHOP, RST_N, DIV[1:0]
```

The chopped mode adds the blocks below, each a hand-written subcircuit in
cells/ (schematic, not drawn), and the logic. The modulator, the aux and the
level shifter include estimated wire loads from cells/wires/ until they are
drawn.

| Block | Ports | Contents |
|---|---|---|
| ramsense_modulator | VDD VSS INP INN OUTP OUTN PHA PHAN PHB PHBN | four transmission gates with half-size dummies, crossed in phase B |
| ramsense_aux | VDD VSS INP INN OUTP OUTN DMA DMAN DMB DMBN EN ENN PB NB VCM | NMOS pair 10 uA folded into CM-controlled PMOS loads, demodulator with a blanked dump state, Cint 1.4 pF a side, clamp, reset, inputs held at VCM while EN is low |
| ramsense_null | VDD VSS INP INN OUTP OUTN SMP SMPN EN ENN PB NB | T-switch hold of 0.2 pF a side, at its quiet level while EN is low, NMOS and PMOS pairs with 2 × 7 uA tails |
| ramsense_levelup | VDD VSS VDDD IN OUT OUTN | VDDD to VDD latch, low output without VDDD, 1.5 pF of damped VDDD decoupling |
| ramsense_watchdog | VDD VSS PHA PHB ENIN EN ENN PB PHAG PHAGN PHBG PHBGN | two phase timers (timeout 2.5 us at tt), EN gate, modulator phases gated by EN |
| ramsense_null_loop | VDD VSS VDDD INP INN MIDP MIDN PB NB VCM and six controls | level: six level shifters, watchdog, modulator, aux, null |
| ramsense_chopper (logic) | CLK RST_N CHOP DIV[1:0] PHA PHB DMA DMB SMP EN | divider, slot counter, CHOP synchroniser, 52 cells after synthesis (doc/logic.rst) |

The analog top level ramsense takes the logic's six outputs and VDDD
beside its continuous ports, and the logic takes the pins below. The null
loop is the last instance of the top level, so the fixed-seed mismatch
samples draw the same values for every continuous block as before it.

| Pin | Type | Range |
|---|---|---|
| VDDD | supply | 1.08 to 1.32 V, with its own pin model and a common VSS |
| CLK | logic in, VDDD | 24 to 40 MHz, 32 MHz in the benches |
| CHOP | logic in, VDDD, asynchronous | high selects the chopper-stabilised mode |
| RST_N | logic in, VDDD, asynchronous assert | low resets the logic and opens every switch |
| DIV[1:0] | logic in, VDDD, static | chop frequency fCLK / (8 × 2^DIV), 4 MHz at 32 MHz and DIV 0 |

### 1.1 Layout

Each block is drawn by one Magic Tcl script in layout/ from the kit's
device generators, and `make layout` builds it into build/layout/BLOCK/
(never committed). The procedures that every script uses (rectangles,
cuts, tracks, vias, taps, device placement, the wiring shared by the two
CMFB blocks and the GDS writer) are in
layout/draw.tcl, and each block script keeps its own floorplan and device
tables. The matched pairs (followers M1 and M2, cores M3 and M4,
both CMFB error pairs) are common-centroid ABBA rows of unit devices with
dummies at the row ends, and the mirrors are interdigitated with their
copies. The A half of each block is the mirror image of the B half about the
vertical axis, and each signal track of the A half runs between the same
rails as its B partner, so that a supply tone couples into both alike.
Every PMOS that the schematic puts in its own n-well (M1 and
M4 of both stages) has one well a unit, tied to its own source. Every port is
labelled on metal in the top cell, and the mirror-diode gate nets TA, TB, BA
and BB of both stages carry labels too, because the testbenches read the
core currents there. In the feedback block each Rf is four rppd units in
one interdigitated row with a dummy at each end, and each Cf two cap_cmim
units set crosswise, the two sides mirror images of each other. In the bias
block the twenty divider units form one common-centroid row with dummies,
the mirror diodes sit beside their copies, and each capacitor is four
units. The layout notes doc/stage1_layout.rst, doc/stage2_layout.rst,
doc/cmfb_layout.rst, doc/feedback_layout.rst and doc/bias_layout.rst give
the rows, the routing and the failures met while drawing. The pictures
below were rendered from the built GDS by layout/picture.tcl (`make
pictures`).

| stage1 | stage2 | cmfb1 | cmfb2 | feedback | bias |
|---|---|---|---|---|---|
| ![stage1](doc/pictures/ramsense_stage1.png) | ![stage2](doc/pictures/ramsense_stage2.png) | ![cmfb1](doc/pictures/ramsense_cmfb1.png) | ![cmfb2](doc/pictures/ramsense_cmfb2.png) | ![feedback](doc/pictures/ramsense_feedback.png) | ![bias](doc/pictures/ramsense_bias.png) |

## 2. Results

RESULTS_PLACEHOLDER

## 3. Use

Every command runs from the project's root.

| Command | What it does |
|---|---|
| `make sim` | builds the layouts, the merged netlists and the logic and runs the tran bench at tt in the continuous mode (chop = 0) through `signoff sim`. `--at` replaces each row's own chop, so signoff prints every tran row at chop = 0, function_chopped included |
| `make sim-chopped` | builds the layouts, the merged netlists and the logic, then runs the tran bench at tt in the chopped mode (chop = 1), every tran row at chop = 1 |
| `make logic` | runs the flow's synthesis step into build/flow and compiles its netlist with the stdcell models into build/logic/ramsense_chopper.vvp for d_cosim |
| `make layout` | builds the GDS of every drawn block into build/layout/ |
| `make reduced` | extracts stage 1, stage 2 and both CMFB blocks from their GDS with Magic (layout/extract.tcl) and merges their parallel fingers into build/reduced/ (layout/reduce.tcl), the netlists that the main configuration simulates |
| `make check` | runs the project's own tests (tests/run.tcl), the rule script on every drawn block, the model build, the merged netlists and the logic build, then `signoff run` on every configuration in signoff/ |
| `make pictures` | renders doc/pictures/BLOCK.png from each built GDS |
| `make crossings` | runs the dc, ac, idle, loops, offset and startup benches at 18 crossings of process, passives, supply and temperature, outside CI, into doc/records/crossings.csv |
| `make budgets` | runs the budget and loops benches on the schematic at the four locked corners into doc/records/budgets.csv, and writes the phase-budget and headroom tables to doc/records/budgets.rst |
| `make model` | builds build/model/ramsense.osdi from model/ramsense.va with OpenVAF |
| `make records` | fits the model at every corner (the model bench), then writes the long records outside CI into doc/records/: supply-tone shift from 1 MHz to 2.4 GHz, shift against tone amplitude, full-scale linearity, full-scale step, closed-loop response and the fitted parameters, each with transistor spot checks beside the model |
| `make characteristics` | writes the datasheet tables (doc/records/characteristics.rst) and the offset samples from the values of a whole `signoff run signoff/ramsense.toml` (VALUES=, RUN= name another run) |
| `make plots` | draws the datasheet curves into doc/pictures/ from the records with gnuplot (doc/plots.gp) |

CI calls `.ci/run`, which installs the Debian packages it uses, runs
`make check`, and prints its CPU time (user plus system, every process it
waited for included) and its wall time on its last line. The budget of that
CPU time, runs × points × CPU a run for every bench, the model and every
fault, is section 7 of doc/design_notes.rst, with every means measured that
brought it from 503.6 CPU-minutes to its table of 167. CI_MEASURED

## 4. Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, mismatch samples, planted faults, DRC, LVS, extraction and the limits of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with the kit's OSDI models | every bench and test case |
| Magic 8.3 with the kit's device generators | the layout scripts and the rule-script test cases |
| IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk) | sg13_hv MOS, rppd, rhigh, cap_cmim, models, Magic technology |
| tclsh 8.6 with tcllib | the test runner, the rule script, the pictures, the model bench and fits, the crossings, budget and model records |
| OpenVAF | compiles the Verilog-A model to OSDI for ngspice |
| Icarus Verilog (iverilog, vvp) | the logic's self-checking bench and reset test, and the logic in ngspice's d_cosim in every chopped run |
| OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), Yosys, OpenROAD | the logic's synthesis, place and route, and its slack at the kit's slow and fast Liberty (flow/run.tcl) |
| gnuplot 6 (Debian package gnuplot-nox) | the datasheet curves (`make plots`, outside CI) |
| GNU make, patch | the commands, and the planted faults |

## 5. Verification

The benches in benches/ are plain ngspice decks on a common board
(benches/board.sp): the mirror model of 100 kohm and 2 pF on each input,
2 pF on each output, IBIAS through 1 Mohm and 0.5 pF, and the supply through
a 10 uH bias-tee choke, 1 pF of board pad and a pin model of 1 nH, 0.2 ohm
and 1 pF. The
logic supply VDDD (1.2 V at tt) reaches the board through its own pin
model, and every bench takes the parameter chop, 0 by default. At chop = 0
the logic is absent and its six outputs are held low through 2 kohm, as
CHOP low holds them (benches/logic.sp). At chop = 1 the flow's synthesised
netlist runs in Icarus through d_cosim, with adc bridges at VDDD/2 and dac
bridges of 150 ps edges behind 2 kohm; CLK is 32 MHz from a 1.2 V source
through 50 ohm with 1 ns edges, RST_N is low for the first 100 ns, DIV is 0
and CHOP high. The measurement code shared by benches and tests is in
benches/measure/.

Every bench that analyses at its operating point seeds it
(benches/measure/nodeset.sp), switches ngspice's transient fallback off, and gives no figure unless both
cores carry at least half their design current and the output common mode
is within 50 mV of 0.55·VDD (benches/measure/op_check.sp, the failure note
doc/operating_point.rst). Each tone case is one transient at 32 points a
tone period, with four quiet periods ahead of the tone as its reference.
The seeded operating points at ss_hot still take ngspice's gmin stepping, on
the merged and the per-finger netlists alike.

A chopped bench runs one transient from its operating point with the logic
in reset, because Icarus runs once a process (benches/measure/chop_run.sp,
reltol 1e-3, KLU, the trapezoidal rule). It checks the operating point from the transient's first
point (benches/measure/op_start.sp), acquires the null for six chop periods
from the first EN edge, and judges means over whole chop periods, each
window only when its last period's mean lies within 20 uV of its first
(benches/measure/null_window.sp). A tone bench builds its deck without the
logic for its operating-point check and tone calibration, and with it for
the transient, whose points follow the clock until the tone starts and
four breakpoints a tone period after. The chopped definitions are below.

| Bench at chop = 1 | Figure | Definition |
|---|---|---|
| tran | vod_err_pct | +100 uA from the operating point, step to −100 uA at 2.3 us, each plateau the mean of its last two chop periods (to 2.3 and 5.3 us) |
| offset | vos_mv | abs(mean Vod) over two chop periods from 2.05 us, zero input; also prints CMFB1's side current side_ua and withholds the figure outside 5 to 15 uA |
| supply_tone, input_tone | shift_mv | mean Vod over two chop periods with the tone (after two to settle) minus two before it; the tone amplitude is checked by its Fourier component at the tone frequency. supply_tone also prints ripple_mvpp, the peak-to-peak Vod of the periods before the tone |
| psrr | ripple_db | 100 mV of 1 MHz ripple on the supply from the start, Fourier components of Vod and VDD over the two ripple periods from 1.8 us |
| idle | idd_ma | VDD and VDDD current over four chop periods, plus the logic's 47.3 uW over VDDD from the flow's power report (fast corner, 40 MHz), which the bench adds and prints as logic_ua |
| startup | settle_us | 10 us supply ramp, zero input, the logic running; as at chop = 0 with abs(Vod) within 1 mV and held for 2 us, in a run of 21 us |
| nullstep | overshoot_pct | 1.8 uA a side into MIDP and out of MIDN (about 5 mV at the input at tt) at 2.3 us; overshoot of the per-period means past their final value; also null_gain, and range_residual_uv after a second step to 10.2 uA a side (20 mV at the input at ff_cold) |
| clockstop | vod_max_mv | a stage-1 offset of about 6.6 mV from a bench current, CLK stopped for 5 us at 2.22 us inside a DMA window; the largest abs(Vod) from the stop until the null has settled again |

| Bench | Figure | Definition |
|---|---|---|
| dc | zt_err_pct | worst of the slope error between ±50 uA and every point up to ±100 uA, against the mean of both Rf measured in the run |
| tran | vod_err_pct | power-up at +100 uA, step to −100 uA, worst plateau error |
| ac | bw_mhz | −3 dB frequency of Vod / Idiff relative to 10 kHz |
| idle | idd_ma | mean supply current over the last 1 us after power-up, zero input; withheld if a core branch is below half its design current |
| offset | vos_mv | abs(Vod) after power-up, zero input; withheld on a dead core, an output common mode more than 50 mV off 0.55·VDD, or a stage-2 pull-down below 5 uA; also prints rf_term_mv, I_cm × (Rf_n − Rf_p) |
| psrr | ripple_db | Vod over the die supply at 1 MHz |
| supply_tone | shift_mv | tone calibrated to 200 mVpp at the die node, averaged Vod with the tone minus without, at 50 uA |
| input_tone | shift_mv | 20 uApp common-mode input tone at 100 MHz, otherwise as supply_tone |
| loops | pm_dm_deg, pm_cm1_deg, pm_cm2_deg | Tian double injection, both feedback paths broken in antiphase, and each CMC wire; the crossovers are printed as fc_dm_mhz, fc_cm1_mhz and fc_cm2_mhz |
| startup | settle_us | zero input, 10 us supply ramp, time to absolute targets; the run's length after 90 % supply where the amplifier never settles |
| slew | asym_pct | ±100 uA steps, 20 to 80 % slew rates on each output |
| noise | in_pa | .noise, output noise at 1 MHz over abs(Zt) |
| budget | headroom and loop quantities | outside CI, on the schematic (make budgets) |
| model | bw_err_pct | command bench model/bench.tcl: fits the model from open-loop and DC-transfer runs, ten fixed-seed mismatch operating points and six supply-tone runs of the transistors at the corner, then 100 × abs(BWmodel / BWtransistor − 1) from benches/ac.sp run on both; also prints every fitted parameter |

The core branch currents are read by bench-side replicas, one finger of each
stage's mirror diode with its gate on the diode's gate net (TA, TB) and its
drain held at the same voltage, and the stage-2 pull-downs likewise on the
CMFB2 control line (benches/measure/core_replica.sp). Net names survive the
extraction and the split into unit devices, where device names do not, and
a net that the netlist lacks is held at the supply, so its replica reads a
dead core.

tests/run.tcl runs every deck in tests/cases against known answers on toy
circuits, including known two-pole loops of two margins in both orders, the
replicas on mirror diodes at known currents, and inputs that must fail. The
layout cases in tests/cases (rules_*.tcl) are Magic scripts that draw a
layout at test time for layout/rules.tcl: one that meets every rule at its
edge, and for each rule a violation just past its limit. The fit cases
(fit_*.fit) run the model fits of model/fit.tcl on typed-in responses with
known parameters, and on a garbled, a missing and a short input, which must
fail. The op_check cases hold the operating-point check against known
answers (an output common mode above and below its window, a dead core, a
missing replica), and the rf_term cases the Rf mismatch term in both
orders and with an input missing.

The planted faults are in tests/faults, each listed in a sign-off
configuration, and each layout fault rebuilds the layouts and the merged
netlists (`make layout reduced`). feedback_cap_tenfold draws Cf ten times too large, in the
layout script and the schematic alike, and the bandwidth row must fail
(0.86 to 1.32 MHz over the corners in the run at commit cf39337). stage1_well_on_vdd ties the stage-1 core PMOS wells
to VDD in the layout script and the schematic alike, built by `make layout`.
It is aimed at supply_current, which the idle bench leaves without a figure
on the dead core, and, in a second entry, at startup, which reports 16 us,
the length of the run after 90 % supply.
stage1_copies_threefold draws the stage-1 output copies at three times
their mirror diodes, in the layout script and the schematic alike. The
gain-bandwidth of the loop, a figure of the model, then about triples, and
the stability_differential row must fail (−50° at ff_cold in the run at
commit cf39337). The layout fault stage1_source_crossing crosses the two source wires of the
stage-1 NMOS core in the layout script alone, and the LVS of
signoff/ramsense_stage1.toml must fail. doc/well_slip_fault.rst records the
rows tried with the well slip. The design review record is
doc/design_review.rst, and each design failure met has a note in doc/.

Before the corners were counted as closed, `make crossings` ran the short
benches at 18 crossings, and every row was met at each
(doc/records/crossings.csv, section 4 of doc/design_notes.rst), so no
crossing was added as a corner. The phase budget term by term and the
headroom of every current source and signal-path device at the worst
corners are in section 3 of doc/design_notes.rst.

## 6. Pending

The list signoff/pending holds what is not met or not built, each with its
reason, and CI prints it. The table below summarises it.

| Item | Figure | Reason |
|---|---|---|
| clockstop_chopped (own row) | CLOCKSTOP_FIGURE at tt, best 13.05 mV | cutting a held null makes Vod overshoot through stage 2's Miller integrator; three attempts recorded in doc/null_loop.rst, Section 5 |
| release of the null and its four rows | 0.11 mV (CHOP fall), 1.00 to 1.12 mV (stops and pulse) at tt, not landed | the first cut's operating points failed under KLU at tt and at ss_cold (doc/null_loop.rst, Section 6) |
| integrator leak (residual of a 20 mV error, at most 20 uV) | 6.66 / 9.85 / 4.73 / 34.7 uV over the corners, not landed | the redesign missed ff_cold and left the model bench without an operating point at ss_cold (doc/aux.rst, Section 7) |
| wire loads of the null port and the watchdog | — | not written yet |

Work of the chopped mode that is not done yet, beside these: the chopped
blocks are not drawn, the model and the datasheet cover the continuous mode
only, the noise in the chopped mode is not estimated, the crossings record
at 24 and 40 MHz is not run, and the offset over 300 samples is not a make
target yet. The CPU budget table closes at 167 CPU-minutes, over its 150
(section 7.3 of doc/design_notes.rst).
