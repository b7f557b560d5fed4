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

The blocks are hand-written SPICE subcircuits in cells/, one a file, each
with an estimated wire-load file in cells/wires/.

| Block | Ports | Contents |
|---|---|---|
| ramsense_stage1 | VDD VSS INP INN OUTP OUTN PB NB CMC | followers 20 uA, core 40 uA, mirrors k1 = 1, Icm 10 uA |
| ramsense_stage2 | VDD VSS INP INN OUTP OUTN PB NB CMC | followers 30 uA, core 60 uA, mirrors k2 = 3 with cascoded NMOS, Icm 80 uA, Rz 1.3 kohm, Cc 2 pF |
| ramsense_cmfb1 | VDD VSS OUTP OUTN VCM1 NB CMC | 1.5 Mohm rhigh sense, 20 uA error pair |
| ramsense_cmfb2 | VDD VSS OUTP OUTN VOCM NB CMC | 100 kohm rppd sense, 160 uA error pair |
| ramsense_bias | VDD VSS IBIAS PB NB VCM1 VOCM | IBIAS mirrors, 3 pF bypasses, 328 kohm divider |
| ramsense_feedback | IINP IINN OUTP OUTN VSS | Rf 10 kohm rppd, Cf 1.5 pF cap_cmim |
| ramsense_amp | VDD VSS INP INN OUTP OUTN PB NB VCM1 VOCM | stage1, cmfb1, stage2, cmfb2 |
| ramsense | VDD VSS IINP IINN OUTP OUTN IBIAS | amp, feedback, bias |

The sign convention is V(OUTP) − V(OUTN) = +Rf × (I into IINP − I into IINN).

## 2. Results

Every figure below comes from the schematic (transistors with estimated wire
loads). The figures at tt were printed by
`signoff sim signoff/ramsense.toml BENCH --corner tt`, one bench at a time,
and the worst corners and the mismatch figures (worst of the fixed-seed
samples) come from `signoff run signoff/ramsense.toml` in CI, which writes
build/signoff/ramsense/spec/values.csv. Every row but model_bandwidth is met
at every corner it names and over all its samples.

| Row | Limit | Figure at tt | Worst corner | Bench | View |
|---|---|---|---|---|---|
| function_typical | ≤ 1 % | 0.028 % | tt only | tran | schematic |
| transimpedance | ≤ 1 % | 0.028 % | 0.040 % (ss_hot) | dc | schematic |
| bandwidth | ≥ 5 MHz | 12.36 MHz | 10.05 MHz (ss_hot) | ac | schematic |
| supply_tone, 100 MHz | ≤ 5 mV | 0.0039 mV | 0.0071 mV (ss_cold) | supply_tone | schematic |
| supply_tone, 433 MHz | ≤ 5 mV | 0.00012 mV | 0.00023 mV (ss_hot) | supply_tone | schematic |
| supply_tone_mismatch, 100 MHz, 10 samples | ≤ 5 mV | 0.0050 mV | tt only | supply_tone | schematic |
| supply_tone_mismatch, 433 MHz, 10 samples | ≤ 5 mV | 0.0010 mV | tt only | supply_tone | schematic |
| input_tone | ≤ 10 mV | 9.3e-7 mV | 2.2e-6 mV (ss_cold) | input_tone | schematic |
| input_tone_mismatch, 10 samples | ≤ 10 mV | 9.8e-6 mV | tt only | input_tone | schematic |
| supply_ripple, 30 samples | ≤ −40 dB | −64.4 dB | tt only | psrr | schematic |
| offset, 30 samples | ≤ 12 mV | 7.39 mV | tt only | offset | schematic |
| supply_current | ≤ 1.6 mA | 1.23 mA | tt only | idle | schematic |
| stability_differential | ≥ 45° | 71.2° | 68.0° (ss_hot) | loops | schematic |
| stability_cmfb1 | ≥ 45° | 98.0° | 96.5° (ff_cold) | loops | schematic |
| stability_cmfb2 | ≥ 45° | 76.3° | 73.2° (ff_cold) | loops | schematic |
| startup | ≤ 10 us | 2.73 us | 4.10 us (ss_cold) | startup | schematic |
| slew_symmetry (stretch) | ≤ 10 % | 4.9 % | 5.7 % (ff_cold) | slew | schematic |
| noise (stretch) | ≤ 4 pA/√Hz | 2.97 pA/√Hz | 3.45 pA/√Hz (ss_hot) | noise | schematic |
| model_bandwidth | ≤ 10 % | not built | not built | model | — |

The idle bench reads core branch currents of 38.6 uA (stage 1) and 54.6 uA
(stage 2) at tt, against design values of 40 and 60 uA, and fails below half
of them. The bandwidth row is specified on the extracted core. Until the core
is drawn it holds the schematic.

## 3. Use

Both commands run from the project's root.

| Command | What it does |
|---|---|
| `make sim` | runs the tran bench at tt through `signoff sim` and prints its figures |
| `make check` | runs the project's own tests (tests/run.tcl), then `signoff run` on every configuration in signoff/ |

CI calls `.ci/run`, which installs the Debian packages it uses and then runs
`make check`.

## 4. Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, mismatch samples, planted faults and the limits of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with the kit's OSDI models | every bench and test case |
| IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk) | sg13_hv MOS, rppd, rhigh, cap_cmim, models |
| tclsh 8.6 | the test runner |
| GNU make, patch | the two commands, and the planted fault |

## 5. Verification

The benches in benches/ are plain ngspice decks on a common board
(benches/board.sp): the mirror model of 100 kohm and 2 pF on each input,
2 pF on each output, IBIAS through 1 Mohm and 0.5 pF, and the supply through
a 10 uH bias-tee choke and a pin model of 1 nH, 0.2 ohm and 1 pF. The
measurement code shared by benches and tests is in benches/measure/.

| Bench | Figure | Definition |
|---|---|---|
| dc | zt_err_pct | worst of the slope error between ±50 uA and every point up to ±100 uA, against the mean of both Rf measured in the run |
| tran | vod_err_pct | power-up at +100 uA, step to −100 uA, worst plateau error |
| ac | bw_mhz | −3 dB frequency of Vod / Idiff relative to 10 kHz |
| idle | idd_ma | mean supply current over the last 1 us after power-up, zero input; fails if a core branch is below half its design current |
| offset | vos_mv | abs(Vod) after power-up, zero input; also fails on a dead core, an output common mode more than 50 mV off 0.55·VDD, or a stage-2 pull-down below 5 uA |
| psrr | ripple_db | Vod over the die supply at 1 MHz |
| supply_tone | shift_mv | tone calibrated to 200 mVpp at the die node, averaged Vod with the tone minus without, at 50 uA |
| input_tone | shift_mv | 20 uApp common-mode input tone at 100 MHz, otherwise as supply_tone |
| loops | pm_dm_deg, pm_cm1_deg, pm_cm2_deg | Tian double injection, both feedback paths broken in antiphase, and each CMC wire |
| startup | settle_us | zero input, 10 us supply ramp, time to absolute targets |
| slew | asym_pct | ±100 uA steps, 20 to 80 % slew rates on each output |
| noise | in_pa | .noise, output noise at 1 MHz over abs(Zt) |

tests/run.tcl runs every deck in tests/cases against known answers on toy
circuits, including known two-pole loops of two margins in both orders, and
inputs that must fail. Two planted circuit faults are in tests/faults. The
first draws Cf ten times too large, and the sign-off fault run must see the
bandwidth row fail. The second ties the stage-1 core PMOS wells to VDD. It
stops the idle run through the core-current guard, which sign-off does not
count as a catch, so it stands on the pending list as a listed miss. The
design review record is doc/design_review.rst, and each design failure met
has a note in doc/.

## 6. Pending

The list signoff/pending holds what is not built or not met, and CI prints
it. Open now: the Verilog-A model with its model_bandwidth row and its
planted fault, the layout of stage1, stage2, cmfb1 and cmfb2 with its
planted fault, and the listed miss of the well-slip fault.
