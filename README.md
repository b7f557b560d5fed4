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
every leaf block is drawn. A Verilog-A model of the whole amplifier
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
cells/ (schematic, not drawn), and the logic.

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

The table below gives each row's figure from the clean-clone CI run of
commit 31d7c56 (`signoff run signoff/ramsense.toml` inside `make check`),
with the six continuous blocks simulated from their extracted netlists
(capacitance only) and the null loop's blocks as schematics, which is why
sign-off labels every row "on the schematic". The worst figure is taken
over the four locked corners, or over the fixed-seed samples at tt. Every
row at chop = 0 was met at every corner and over every sample with the null
loop attached and off. At chop = 1 every row was met at every corner and
sample except startup_chopped and the own row clockstop_chopped. Figures
marked (b) are from the runs after that CI, listed below the table, which
met startup_chopped at every corner. The datasheet (doc/datasheet.rst) still
gives the continuous mode of the run at commit cf39337.

| Row | Limit | chop = 0, tt | chop = 0, worst | chop = 1, tt | chop = 1, worst | Bench |
|---|---|---|---|---|---|---|
| function_typical, function, function_chopped | ≤ 1 % | 0.028 % | 0.040 % (ss_hot) | 0.00089 % | 0.0014 % (ss_hot) | tran |
| transimpedance | ≤ 1 % | 0.028 % | 0.041 % (ss_hot) | — | — | dc |
| bandwidth | ≥ 5 MHz | 12.73 MHz | 10.29 MHz (ss_cold) | — | — | ac |
| supply_tone, 100 MHz | ≤ 5 mV | 0.0060 mV | 0.0094 mV (ff_cold) | 0.0019 mV | 0.0036 mV (ss_cold) | supply_tone |
| supply_tone, 433 MHz | ≤ 5 mV | 0.0023 mV | 0.0063 mV (ff_cold) | 0.00085 mV | 0.0026 mV (ss_cold) | supply_tone |
| supply_tone_mismatch, 10 samples a frequency | ≤ 5 mV | — | 0.0073 mV (100 MHz) | — | 0.012 mV (100 MHz) | supply_tone |
| input_tone | ≤ 10 mV | 1.5e-5 mV | 5.9e-5 mV (ss_hot) | 0.0019 mV | 0.0023 mV (ss_cold) | input_tone |
| input_tone_mismatch, 10 samples | ≤ 10 mV | — | 3.5e-5 mV | — | 0.0070 mV | input_tone |
| supply_ripple, 30 samples (chop = 1: 10) | ≤ −40 dB | — | −71.5 dB | — | −55.0 dB | psrr |
| offset, 30 samples | ≤ 12 mV (chop = 1: ≤ 1 mV) | — | 6.64 mV | — | 0.406 mV | offset |
| supply_current | ≤ 1.6 mA | 1.266 mA | tt only | 1.328 mA | tt only | idle |
| stability_differential | ≥ 45° | 67.7° | 64.8° (ss_hot) | — | — | loops |
| stability_cmfb1 | ≥ 45° | 97.1° | 95.6° (ff_cold) | — | — | loops |
| stability_cmfb2 | ≥ 45° | 71.2° (b) | 70.6° (ff_cold) | — | — | loops |
| startup | ≤ 10 us | 2.76 us | 4.14 us (ss_cold) | 2.81 us (b) | 4.18 us (ss_cold) (b) | startup |
| stability_null (overshoot) | ≤ 23 % | — | — | 0.0017 % | 0.0048 % (ss_hot) | nullstep |
| ripple_chopped (own row) | ≤ 1 mVpp | — | — | 0.20 mVpp | 0.27 mVpp (ff_cold) | supply_tone |
| clockstop_chopped (own row) | ≤ 12 mV | — | — | 15.0 mV (b) (pending) | tt only | clockstop |
| model_bandwidth | ≤ 10 % | 0.49 % (b) | 1.85 % (ss_hot) (b) | — | — | model |
| slew_symmetry (stretch) | ≤ 10 % | 1.5 % (b) | 1.5 % (tt) (b) | — | — | slew |
| noise (stretch) | ≤ 4 pA/√Hz | 2.96 pA/√Hz | 3.44 pA/√Hz (ss_hot) | — | — | noise |

Three changes followed that CI (doc/null_loop.rst, Section 5). Each level
shifter carries 3 pF of VDD decoupling behind about 45 ohm, which damps the
ringing of the supply pin at the chopper's edges (it moved the output
common mode by 25 mV once a chop period, and start-up missed its band). The
null port ties its pair sources to QUIET while EN is low. The start-up bench
factorises with KLU, and the model bench seeds its offset samples from the
nominal operating point of the corner. The board node between the bias-tee
choke and the pin now carries 1 pF of pad capacitance, because the chopped
tran and input_tone runs at ff_cold stopped there on a timestep too small
in the first clean-clone CI of these changes (commit ceba140, stopped during
its fault runs). The figures marked (b) are from `signoff sim
signoff/ramsense.toml BENCH --corner C` runs of the state before the pad
capacitance, one bench at one corner: startup_chopped 2.81 us at tt, 4.18 us at ss_cold,
2.90 us at ss_hot and 2.43 us at ff_cold, and startup 2.76 us and 4.14 us
at tt and ss_cold as before; at tt function_chopped 0.00032 %, the chopped
supply-tone shift 0.00215 mV at 100 MHz and 0.0005 mV at 433 MHz against
0.0060 and 0.0022 mV continuous, ripple_chopped 0.138 mVpp, stability_null
0.00045 % with a loop gain of 0.685, the continuous margins 67.7°, 97.1° and
71.2°, slew_symmetry 1.5 % (8.4 % before the VDD decoupling, whose effect
on the slew bench was not analysed further; the same figure came without
the null port's switches), and clockstop_chopped 15.0 mV; model_bandwidth
0.49 % at tt, 1.85 % at ss_hot, 0.36 % at ff_cold and 0.42 % at ss_cold.
Rows at the other corners and the mismatch samples were not run again
before the clean-clone CI. The model bench gave no figure in the CI of
31d7c56, because its command did not name the null loop's cells, and none at
ss_cold in the landing CI of 4705dbe, where mismatch samples found no
operating point. The input capacitance that the model fits is 109 fF a side
against 49.8 fF without the loop, the modulator's switches included. The chopped supply current adds the logic's 39.4 uA from VDDD, from the
flow's power report, which the idle bench does not simulate. The null
loop's gain a sample read 0.69 at tt and 0.59 to 0.76 over the corners
(nullstep), and after a step of 10.2 uA a side into the stage-1 outputs
(20 mV at the input at ff_cold) Vod returned to within 0.49 mV of its
value before at ff_cold, 0.73 mV at tt and 0.87 mV at ss_cold. At ss_hot,
where the step is 42 mV at the input, it had not settled by the end of the
run. The worst chopped offset, 0.406 mV (sample 17), carries an Rf term of
0.318 mV (section 10 of doc/design_notes.rst). Attached and off, the null
loop left the continuous rows within a few tenths of a degree and a few
percent of the run at commit cf39337, and the continuous offsets of the 30
seeds unchanged, because the loop is the last instance of the top level.
The logic's rows (logic_bench, logic_reset, flow_routing, flow_slack_slow,
flow_slack_fast) are met with 0 failures, 0 unknowns, 0 routing violations
and 0.246 ns and 0.088 ns of hold slack (doc/logic.rst).

The first drawn core raised the supply-tone shift about fourfold at 100 MHz
and about 400-fold at 433 MHz. In stage 1 the follower tracks UP and DP lay
beside one rail and their partners UN and DN beside the other, and in stage
2 the first A track of each channel ran beside VDD where its B partner did
not, so a supply tone coupled into the two halves unequally. Each signal
track now runs between the same rails as its partner (section 5 of the
stage-1 layout note, the stage-2 layout note). The shift at 433 MHz came
down from 0.099 to 0.0067 mV worst and at 100 MHz from 0.029 to 0.0096 mV
worst (the run at 7a46845 against the CI run of commit f603d5d).

The model_bandwidth row compares the Verilog-A model with the transistors
on closed-loop bandwidth at each corner. The model's parameters, its
records and their transistor spot checks are in doc/model.rst and
doc/records/ (`make records`).

Each drawn block also passes its own configuration, signoff/ramsense_BLOCK.toml
(kind analog): zero DRC errors in the kit's deck, an LVS match, and the
function row on the tran bench at the four corners with that block extracted
and the others as schematics. The own rule script layout/rules.tcl measures
LU.b and the wide-metal spacing on every drawn block in `make check`. The
worst tie distances are 0.21 um (stage1), 11.8 um (stage2), 10.0 um (cmfb1),
11.7 um (cmfb2) and 10.2 um (bias) against 20 um, the feedback block has no
N+ area outside a well, and no space beside a wide line is below its limit
(`make rules` at commit 2e84efb). Every block configuration ended in SIGNOFF
PASS, stage2, feedback and bias at commit cf39337 and stage1, cmfb1 and
cmfb2 at commit 0984297, which draw the same layouts.

## 3. Use

Every command runs from the project's root.

| Command | What it does |
|---|---|
| `make sim` | builds the layouts and the logic and runs the tran bench at tt in the continuous mode (chop = 0) through `signoff sim`. `--at` replaces each row's own chop, so signoff prints every tran row at chop = 0, function_chopped included |
| `make sim-chopped` | builds the layouts and the logic, then runs the tran bench at tt in the chopped mode (chop = 1), every tran row at chop = 1 |
| `make logic` | runs the flow's synthesis step into build/flow and compiles its netlist with the stdcell models into build/logic/ramsense_chopper.vvp for d_cosim |
| `make layout` | builds the GDS of every drawn block into build/layout/ |
| `make reduced` | extracts stage 1, stage 2 and both CMFB blocks from their GDS with Magic (layout/extract.tcl) and merges their parallel fingers into build/reduced/ (layout/reduce.tcl); measured for the sign-off budget, not yet simulated by CI (section 7 of doc/design_notes.rst) |
| `make check` | runs the project's own tests (tests/run.tcl), the rule script on every drawn block, the model build and the logic build, then `signoff run` on every configuration in signoff/, side by side, and prints each one's log in turn |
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
CPU time, runs × points × ms a point for every bench, the model and every
fault, is section 7 of doc/design_notes.rst. The clean-clone CI of commit
31d7c56 printed 520.7 CPU-minutes and 103.5 minutes of wall time on eight
cores, and the landing CI of commit 4705dbe 450.4 CPU-minutes and 80.3
minutes, far over the 150 CPU-minutes of the budget, because the chopped
rows alone cost about 400. With the means measured in section 7 of the
design notes (merged-finger netlists, KLU, the trapezoidal rule for the
chopped transients, two-period windows, four tone breakpoints), a
clean-clone CI of commit ec9c6b7 pinned to two cores printed 144.4
CPU-minutes and 75.8 minutes of wall time, but lost four chopped mismatch
runs to a timestep too small at the board node, so CI does not use those
means (signoff/pending, cpu_budget). It takes only those that change no
time point up to the first EN edge, judges the demodulator fault at tt
alone and runs the configurations side by side (section 7.5 of the design
notes): the clean-clone CI of commit 21eaff5 printed 682.7 CPU-minutes and
98.1 minutes of wall time on eight cores.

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
(benches/measure/nodeset.sp), so Newton converges without gmin stepping,
switches ngspice's transient fallback off, and gives no figure unless both
cores carry at least half their design current and the output common mode
is within 50 mV of 0.55·VDD (benches/measure/op_check.sp, the failure note
doc/operating_point.rst). Each tone case is one transient at 32 points a
tone period, with four quiet periods ahead of the tone as its reference.

A chopped bench runs one transient from its operating point with the logic
in reset, because Icarus runs once a process (benches/measure/chop_run.sp,
reltol 1e-3). It checks the operating point from the transient's first
point (benches/measure/op_start.sp), acquires the null for six chop periods
from the first EN edge, and judges means over whole chop periods, each
window only when its last period's mean lies within 20 uV of its first
(benches/measure/null_window.sp). A tone bench builds its deck without the
logic for its operating-point check and tone calibration, and with it for
the transient, whose points follow the clock until the tone starts and
eight breakpoints a tone period after. The chopped definitions are below.

| Bench at chop = 1 | Figure | Definition |
|---|---|---|
| tran | vod_err_pct | +100 uA from the operating point, step to −100 uA at 2.8 us, each plateau the mean of its last four chop periods (to 2.8 and 6.3 us) |
| offset | vos_mv | abs(mean Vod) over four chop periods from 1.8 us, zero input; also prints CMFB1's side current side_ua and withholds the figure outside 5 to 15 uA |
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
configuration. feedback_cap_tenfold draws Cf ten times too large, in the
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
| clockstop_chopped (own row) | 15.0 mV at tt, best 13.05 mV | cutting a held null makes Vod overshoot through stage 2's Miller integrator; three attempts recorded in doc/null_loop.rst, Section 5 |
| CPU budget | 682.7 CPU-minutes and 98.1 minutes on eight cores in the clean-clone CI of commit 21eaff5; 144.4 CPU-minutes and 75.8 minutes in a two-core clean-clone CI with the measured means | chopped mismatch runs stopped at random on a timestep too small at the board node at the first EN edge under every integrator and tolerance tried, so CI keeps the per-finger netlists under Gear at 1e-16 and takes only the means that change no time point up to that edge (section 7.5 of doc/design_notes.rst) |
| release of the null and its four rows | 0.11 mV (CHOP fall), 1.00 to 1.12 mV (stops and pulse) at tt, not landed | the first cut's operating points failed under KLU at tt and at ss_cold (doc/null_loop.rst, Section 6) |
| integrator leak (residual of a 20 mV error, at most 20 uV) | 6.66 / 9.85 / 4.73 / 34.7 uV at tt, ss_hot, ss_cold and ff_cold, not landed | the redesign missed ff_cold and left the model bench without an operating point at ss_cold (doc/aux.rst, Section 7) |
| wire loads of the five chopper blocks | — | a first set stopped chopped mismatch runs at the first EN edge (section 7.1 of doc/design_notes.rst) |

Work of the chopped mode that is not done yet, beside these: the chopped
blocks are not drawn, the model and the datasheet cover the continuous mode
only, the noise in the chopped mode is not estimated, the crossings record
at 24 and 40 MHz is not run, and the offset over 300 samples is not a make
target yet.
