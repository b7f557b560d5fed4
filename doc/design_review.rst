=============================
ramsense design review record
=============================

1. Findings
===========

The failing cases below were found in the plan before design work began,
in a second reading of the plan against the specification, and in a third
reading of the plan for the chopper-stabilised mode (R13 to R17), and in a
reading of the drawn amplifier's offset distribution (R18), and in a
reading of the chopped mode as built with its cost, its release and its
leak (R19 to R24), and in a light-load run of the top level (R25). The rows
L1 to L6 were met while the blocks were drawn. The table
holds every case that held for the plan, its severity, the fix that was
built, and the bench or test that covers it. Benches are named as in
signoff/ramsense.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS pairs in one n-well at VDD, or followers in weak inversion, leave
       the class-AB core at a small fraction of its design current.
     - blocker
     - Every PMOS sits in its own n-well tied to its source, the followers run
       in strong inversion, and the core W/L allows for Vt3 above Vt2.
     - idle (tt) and offset (30 samples) fail when a core branch is below
       half its design value (stage 1 40 uA, stage 2 60 uA). startup prints
       every core branch current at every corner and needs both cores above
       half, and the design notes record the spread.
   * - R2
     - With zero input at power-up the cores stay off and nothing lifts the
       outputs, so the amplifier can rest in a dead state.
     - blocker
     - A PB-biased pull-up of Icm on every output and a CMFB that steers its
       2·Icm tail into NMOS pull-downs, so both common-mode loops act both ways.
     - startup at zero input against absolute targets; idle and offset fail
       when a core is below half its design current.
   * - R3
     - The phase budget omitted the mirror, follower, feedback-network and
       output poles, leaving 20 to 30 degrees.
     - major
     - Mirror diodes near IC 3, k2 = 3, Rz of about 1.3 kohm with Cc of about
       2 pF for a left-half-plane zero near 50 MHz.
     - loops at every corner. The design notes give the budget term by term
       at every locked corner beside the measured margins (make budgets).
   * - R4
     - A single Tian break reads the other side's closed loop, so a stable
       loop shows no crossover and a ringing one reads a good margin.
     - major
     - Both feedback paths are broken and driven in antiphase, and each CMFB
       loop is broken in its CMC wire.
     - loops, after the same code passes the known two-pole loops in
       tests/cases.
   * - R5
     - The DC supply source shorts the tone at the board node.
     - major
     - The supply reaches the board node through a 10 uH bias-tee choke, and
       the tone runs start from the operating point.
     - supply_tone prints the die-node amplitude and fails when the
       calibration transfer is implausibly small.
   * - R6
     - A 32 kHz reference filter lags the supply ramp and delays start-up past
       10 us.
     - minor
     - The VCM1 and VOCM filters sit near 290 kHz at typical (hand
       calculation in the bias netlist), and startup settles in 4.1 us at
       worst over the corners (sign-off run).
     - startup.
   * - R7
     - The dc and tran benches used only half of full scale, so an output stage
       that runs out of drive above 70 uA passed every binding row.
     - major
     - dc sweeps from -100 to +100 uA and reports the worst transimpedance
       error over the range as well as the slope error, and tran steps from
       +100 to -100 uA. The 1 % limits are kept.
     - dc and tran at every corner.
   * - R8
     - A stage-2 Icm of 20 uA leaves only 2 to 3.5 uA for CMFB2 to correct
       mirror imbalance after feeding Rf and the mirror model, so the output
       common mode sags with ordinary mismatch.
     - major
     - Stage-2 Icm is 80 uA per output with a 160 uA error-pair tail, and
       the NMOS output mirrors are cascoded so the halves balance at the
       output common mode.
     - offset fails a sample whose output common mode is out of tolerance,
       over 30 mismatch samples.
   * - R9
     - The idle, offset, startup and noise benches read core branch currents
       through device probes, which an extracted or split core renames, so
       every run of those benches goes void.
     - blocker
     - Bench-side replicas of one mirror-diode finger sit on the diode gate
       nets TA and TB of each stage (labelled in the layout) and on the
       CMFB2 control line, with their drains held at the diode or output
       voltage, and run from a copy of the die supply. A missing net is held
       at the supply, so it reads as a dead core.
     - replica_* cases in tests/cases (known currents in both orders, a
       branch under its floor, a missing net), and idle, offset, startup and
       noise in sign-off on the extracted core.
   * - R10
     - A circuit fault in a drawn block that patches only the schematic
       leaves the extracted layout unchanged, so the fault tests nothing.
     - major
     - A fault in a drawn block patches its layout script and its schematic
       alike, and its build remakes the layout (make layout). The well slip
       and the model fault (stage-1 output copies drawn threefold) both do.
     - the sign-off fault run, with every circuit fault caught or listed.
   * - R11
     - Model records checked only at the model's fit points agree by
       construction.
     - major
     - The model carries rectification in five bands fitted over 1 MHz to
       1.2 GHz and output compression fitted from the transistors' DC
       transfer. The records put transistor spot checks at frequencies,
       amplitudes and input currents that the fit did not use, beside the
       model, met or not.
     - make records (doc/records/supply_tone.csv, tone_amplitude.csv and
       linearity.csv).
   * - R12
     - A failing crossing kept only on the pending list is never run by CI,
       and a crossings configuration in signoff/ is run whole with no locked
       limits.
     - major
     - The crossings configuration lives in crossings/, outside signoff/.
       A crossing that fails becomes a corner of signoff/ramsense.toml.
     - make crossings and its record doc/records/crossings.csv. Every row
       was met at all 18 crossings on the schematic, so no corner was added.
   * - R13
     - The chopped benches, run as the continuous tone benches were, cost
       more than 600 CPU-minutes, which CI on two cores cannot finish in two
       hours.
     - blocker
     - A measured table of runs × points × ms a point is kept for every
       bench (section 7 of the design notes). Each chopped case is one
       transient from its operating point at reltol 1e-3, with the logic in
       d_cosim from the flow's netlist, the null acquired in six chop
       periods (g near 0.7), windows of two to four whole periods, and tone
       resolution only from the tone's start. The table still exceeds the
       90 CPU-minutes that the chopped rows are given (section 7).
     - section 7 of the design notes against the CPU time that .ci/run
       prints.
   * - R14
     - The null loop gain a sample scales with 1/fCLK and with the charge
       sharing of the hold, so at the low end of a wide clock range the
       loop toggles.
     - major
     - CLK is held to 24 to 40 MHz, and g, charge sharing included, is
       0.73 at tt by hand and 0.69 simulated, 0.62 to 0.77 over the corners
       at 32 MHz by the block figures (doc/null_loop.rst, Section 4).
     - nullstep (stability_null) at every corner in CI. The crossings
       record at 24 and 40 MHz is not run yet, and the hand figure at
       24 MHz reaches 1.03 at the corner of highest g.
   * - R15
     - A single null pair pushes half its tail into each stage-1 output as
       common-mode current, which takes CMFB1's range and steps the common
       mode at every EN edge.
     - major
     - A common-mode-neutral null port of complementary pairs with equal
       tails (2/3 PB unit against 0.7 NB unit), sized from Gm1 at ff_cold
       (doc/null.rst).
     - the chopped offset bench, which prints CMFB1's side current and
       withholds its figure outside 5 to 15 uA, in every one of the 30
       samples (offset_chopped).
   * - R16
     - The Rf pair's mismatch puts I_cm × (Rf_n − Rf_p) on the output, which
       the null cannot see, at 0.31 mV sigma for the first Rf.
     - major
     - Rf is drawn at four times the area as interdigitated rppd units with
       dummies (doc/feedback_layout.rst). The term fell from 0.30 to
       0.12 mV rms and from 0.71 to 0.32 mV worst over the 30 samples, and
       ac and loops were rerun with the drawn block.
     - offset at chop = 0 and at chop = 1 print the term of each sample
       beside its offset (offset_chopped over 30 samples).
   * - R17
     - A clock that stops inside a demodulator window lets the integrator
       rail, and the restart samples the railed value into the null.
     - minor
     - A clock watchdog (timeout 2.5 us at tt) drops EN, which resets the
       integrator, puts the holds at the null port's quiet level, opens the
       modulator and turns the port off. Cint is clamped to about ±0.48 V,
       and the hold uses T-switches.
     - the clockstop bench, a 5 us stop inside a DMA window, abs(Vod) at
       most 12 mV (own row clockstop_chopped, tt). Missed after three
       recorded attempts (doc/null_loop.rst, Section 5), best 13.05 mV, and
       pending; the kept design reads 15.02 mV.
   * - R18
     - The 30 locked seeds understate the continuous offset (4.27 mV sigma
       over 300 samples, worst 11.96 mV), so a null range of ±15 mV
       input-referred is too small.
     - major
     - The null port reaches 12.8 uA a side at ff_cold, 25.2 mV at the input
       (doc/null.rst), against at least ±20 mV.
     - nullstep prints range_residual_uv after a step of 10.2 uA a side,
       20 mV at the input at ff_cold, at every corner. The make target for
       the offset over 300 samples is not built yet.
   * - R19
     - The clean-clone CI of the chopped mode took 503.6 CPU-minutes and
       90.9 minutes on eight cores, so two cores cannot finish it within CI's
       two hours.
     - blocker
     - Measured means, no row, corner, sample count or limit changed: the
       four MOS blocks from their own merged-finger extraction, KLU, the
       trapezoidal rule for the chopped transients, two-period windows and
       four tone breakpoints a period (design notes, section 7). A two-core
       clean-clone CI with them took 144.4 CPU-minutes and 75.8 minutes, but
       chopped mismatch runs stopped at the board node at the first EN edge,
       so CI does not use them (pending, cpu_budget). CI takes the means that
       act after that edge, judges the demodulator fault at tt alone and runs
       the configurations side by side (design notes, section 7.5).
     - the CPU and wall time that .ci/run prints on a clean clone pinned to
       two cores (design notes, section 7.4).
   * - R20
     - The null leaves as a step when EN falls, and the output overshoots
       (clockstop 15 mV against its 12 mV row).
     - major
     - Not built. A release as a ramp (holds to QUIET through 1.29 Mohm, the
       tails off after a release timer) met the CHOP fall at 0.11 mV and
       passed 1 mV by up to 0.12 mV on the other cases, and its operating
       points failed (doc/null_loop.rst, Section 6).
     - pending (release_of_the_null, clockstop_chopped).
   * - R21
     - EN rising during a release brings the step back.
     - major
     - Not built, with R20. The same cut held EN low until the tails were off
       (wait 2.14 us after a two-cycle CHOP pulse at tt).
     - pending (release_of_the_null).
   * - R22
     - The integrator leaks, so about 1/55 of a large offset stays after
       nulling (1/32 with the wire loads of R24).
     - major
     - Not built. A redesign that steers the currents at the folding and
       sink nodes and drives the null port through followers met 20 uV for a
       20 mV error at tt, ss_hot and ss_cold and missed it at ff_cold, and the
       model bench then found no DC operating point at ss_cold (doc/aux.rst,
       Section 7).
     - pending (integrator_leak).
   * - R23
     - Merging the finger instances redraws every locked mismatch sample, and
       a fresh set of 30 continuous offsets exceeds 12 mV with about 14 %
       probability.
     - major
     - The merged netlist was chosen for its cost before any mismatch set
       ran on it. The continuous offset over the 30 seeds ran on it before
       its first CI (worst 8.955 mV, sample 27, met), and a row that misses on
       the new draw is pending with R18 as its reason.
     - the side-by-side record of the locked mismatch sets of both netlists
       (design notes, section 11) and the rows in CI.
   * - R24
     - The chopper blocks are simulated without wire loads.
     - major
     - Not built. A first set of estimated wire loads for the modulator, the
       aux and the level shifter stopped chopped mismatch runs at the board
       node at the first EN edge (design notes, section 7.1), so it is not
       in the cells.
     - pending (wire_loads).
   * - R25
     - A load under 2 pF, as behind an open sampling switch, can make the
       differential loop oscillate at the fast corner.
     - major
     - The datasheet gives 2 pF as the least load.
     - no test. loops runs at 2 pF only.
   * - L1
     - Magic writes rppd and rhigh without the EXTBlock marker, and rhigh
       without nSD, so LVS of a drawn block finds no resistor and reads the
       sense and Miller nets as shorted to the substrate.
     - major
     - layout/markers.tcl copies each resistor's pSD onto both layers after
       the GDS is written (cmfb1, cmfb2), and stage 2 writes EXTBlock over
       Rz as a Magic mask hint.
     - DRC and LVS of signoff/ramsense_cmfb1.toml, ramsense_cmfb2.toml and
       ramsense_stage2.toml.
   * - L2
     - The kit's Magic generator for a bent rppd or rhigh leaves a 0.13 um
       poly gap before the last contact head, so that end of the sense
       resistor is open.
     - major
     - The CMFB scripts paint the missing poly into the generated cell.
     - DRC (Rhi.a, Rhi.f) and LVS of the CMFB configurations.
   * - L3
     - A bent sense resistor drawn at the schematic's l extracts 1.3 %
       (rhigh) and 3.1 % (rppd) short, because the centre line is measured,
       so the CMFB sense sits off its design value.
     - minor
     - Each stripe is drawn 0.59 um longer, and both blocks extract at
       exactly the schematic's l.
     - LVS size comparison (within 1 %) of the CMFB configurations.
   * - L4
     - The kit's Magic generator cuts a cap_cmim side above 30 um to 30 um,
       so a larger capacitor is drawn smaller than its schematic.
     - major
     - Every capacitor of the feedback and bias blocks is split into square
       units under 30 um a side (22.33 um for Cf).
     - LVS size comparison of signoff/ramsense_feedback.toml and
       ramsense_bias.toml.
   * - L5
     - The kit's first cap_cmim node is the top plate, so a Cf listed from
       output to input puts the top plate on the output.
     - minor
     - Each Cf unit is listed from its input, and the Metal5 bottom plates
       sit on the outputs.
     - no test. The port table of the feedback layout note lists the plate
       on each port.
   * - L6
     - A TopMetal1 strip 0.2 um from the MIM edge of two capacitor units
       breaks MIM.e and TM1.b.
     - minor
     - The strip between the bias capacitor units is as wide as the
       TopMetal1 cross and overlaps both units.
     - DRC of signoff/ramsense_bias.toml.
