========================
Behavioural model
========================

1. Model
========

model/ramsense.va describes ramsense between its own pins (VDD VSS IINP
IINN OUTP OUTN IBIAS) in Verilog-A for OpenVAF. It is continuous-time
throughout, with its filters built from ddt and internal nodes, because
OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives
wrong results with them. `make model` builds build/model/ramsense.osdi, and
the model bench builds its own copy in each run folder. A deck loads it with
`pre_osdi` in its .control block and an N instance with a .model line, as
model/fixture.sp does.

The amplifier is a differential gain with a dominant pole and a second
pole. The dominant pole is an internal state u that integrates the input
at the gain-bandwidth product at every level, while its static gain falls
as its output nears vsat:

.. math::

   \frac{v_{sat}\,u}{a_0} + \frac{1}{2\pi a_0 f_{p1}}\,\frac{d}{dt}\bigl(v_{sat}\tanh u\bigr) = v_{id}

The second pole follows v_sat·tanh(u), and its output is the differential
output Vod. The input is

.. math::

   v_{id} = V(IINP) - V(IINN) + v_{os} + \sum_{i=1}^{6} k_i\,y_i^2

where y_i is the supply voltage through the i-th band-pass, a second-order
section of quality factor 0.5 with unity gain at its centre f_i. The squared
band outputs carry the DC shift that a supply tone leaves at the amplifier
input, so the shift grows with the square of the tone amplitude and follows
frequency through the weights k_i. The outputs sit at Vcm ± Vod/2 behind
10 ohm, with Vcm = 0.55·V(VDD, VSS) through a 20 MHz pole. Each input
carries cin to VSS, and Rf ∥ Cf joins IINP to OUTN and IINN to OUTP, as in
the feedback block. The supply draws idd, and IBIAS sinks its current
through rbias.

The parameters are listed below, with the run that each is taken from.

==========  ========================================  ==============================
Parameter   Meaning                                   Taken from
==========  ========================================  ==============================
a0          DC differential gain                      open-loop run, 10 Hz
fp1         dominant pole                             open-loop run, −3 dB point
fp2         second pole                               open-loop run, phase at the
                                                      loop crossover
vsat        compression level of Vod                  closed-loop DC transfer
vos         input-referred offset, one sigma          ten mismatch operating points
cin         input capacitance per side                open-loop run, 1 MHz
rf, cf      feedback network per side                 feedback block, 1 kHz, 1 MHz
idd         supply current                            DC transfer, operating point
rbias       IBIAS pin to VSS                          DC transfer, operating point
f_i, k_i    rectification bands and weights           six supply-tone runs
==========  ========================================  ==============================

2. Fit
======

The model bench (model/bench.tcl, bench model of signoff/ramsense.toml)
runs at each corner through the header and netlist that sign-off hands it,
so the transistors are the extracted netlists of all six blocks. It writes every deck, log and the fitted params.spice into its
own run folder and reads nothing from another run. Its decks are the
project's own testbenches, composed with the corner's header (model/deck.tcl),
and one deck of its own. The runs are listed below with their time points
and CPU time at tt. Each deck was taken from the run folder of `signoff sim
signoff/ramsense.toml model --corner tt` and rerun alone under
/usr/bin/time, the open_loop, dc_transfer and offset decks at commit
db88f0d and the others at commit 67107c5, where they are the same.

=====================  ==================  ===================  ============  =======
Run                    Deck                Analyses             Time points   CPU (s)
=====================  ==================  ===================  ============  =======
open_loop              model/open_loop.sp  op, ac 10 Hz–2 GHz   167 (ac)      1.4
dc_transfer            benches/dc.sp       op, dc ±100 uA       21 (dc)       2.0
offset_1 … offset_10   benches/dc.sp       op                   —             12.6
tone_1000000           supply_tone.sp      op, ac, tran         2166          36.3
tone_10000000          supply_tone.sp      op, ac, tran         2056          18.1
tone_100000000         supply_tone.sp      op, ac, tran         2060          16.5
tone_250000000         supply_tone.sp      op, ac, tran         2061          16.3
tone_700000000         supply_tone.sp      op, ac, tran         3020          30.9
tone_2400000000        supply_tone.sp      op, ac, tran         8988          79.0
ac_transistor          benches/ac.sp       op, ac 1 kHz–1 GHz   301 (ac)      1.9
ac_model               benches/ac.sp       ac on the model      301 (ac)      0.2
tone_model_100000000   supply_tone.sp      ac, tran on model    2568          0.7
=====================  ==================  ===================  ============  =======

The whole bench took 206 CPU seconds at tt (/usr/bin/time around the same
`signoff sim` run), against 241 s before the offset, supply and bias
figures were moved onto operating points (the same command at commit
67107c5). The tone runs are 93 % of it. What each run gives is as
follows.

- model/open_loop.sp rebuilds the amplifier from its blocks. 1 GH chokes
  close the loop at DC, so the operating point is the closed loop's, and
  1 F capacitors drive the amplifier inputs above 1 Hz. The feedback
  network's input side is held at AC ground, as the closed loop holds it.
  A second copy of the feedback block, driven alone, gives Rf and Cf. The
  deck carries the bench nodesets on its own net names, because without
  them both of its operating points fall back to gmin stepping (4.1 s
  against 1.4 s).
- benches/dc.sp, with the solver tolerances tightened, gives the DC transfer
  from −100 to +100 uA. vsat is solved from the mean swing at both ends
  against zero input. The supply current and the IBIAS pin voltage are read
  from the checked operating point at zero input that the deck makes ahead
  of its sweep. They agree with the end of the 20 us power-up transient of
  benches/offset.sp, which the bench ran before, to the digits printed
  (idd 1.2307 mA, rbias 87.823 kohm at tt, both runs above).
- offset_1 to offset_10 are the same deck cut to its checked operating
  point, each with the corner's header turned into a mismatch sample, as
  sign-off draws one: the kit's mismatch sections (mos_tt_mismatch,
  res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch at tt) and
  `.option seed=N` for N = 1 to 10. Each Vod is referred to the input
  through the closed loop with the mirror model's 100 kohm, and vos is
  fitted from the ten values as given in section 3.
- benches/supply_tone.sp at 1, 10, 100, 250 and 700 MHz and 2.4 GHz gives
  the signed shift at 200 mVpp (on_mean − off_mean of the one transient of
  each tone case, 32 points a tone period), and the six weights are solved
  so that the model meets each of the six points.
- benches/ac.sp runs with the transistors and with the model (the fixture
  swapped for model/fixture.sp), and bw_err_pct = 100 × abs(BWmodel /
  BWtransistor − 1) is the model_bandwidth row.

A model deck leaves out the operating-point check and the nodesets of the
testbench, because the model has no cores to check and none of the inner
nets that the nodesets name.

The bench also runs the model at the 100 MHz tone point and fails when it
misses the transistor shift there by more than 10 %, which would mean a
fault in the model or in the fit. Any simulation that stops, prints an
error or leaves a figure out fails the bench. The fit procedures
(model/fit.tcl) have known-answer cases in tests/cases/fit_*.fit.

3. Offset
=========

The model carries one offset, vos, in volts at its input. It is the sample
standard deviation of the ten input-referred offsets of offset_1 to
offset_10 (seeds 1 to 10), with the sign of their mean. The model's offset
is therefore one sigma of the amplifier's, on the side to which the samples
lean. At every other corner the samples are drawn the same way with that
corner's sections, supply and temperature.

The table below gives the tt figures of `signoff sim
signoff/ramsense.toml model --corner tt` at commit db88f0d.

==========  ==================  ===============
Seed        Vod (mV)            Input (mV)
==========  ==================  ===============
1           4.461               4.056
2           −6.369              −5.791
3           6.643               6.040
4           −2.751              −2.501
5           3.498               3.180
6           0.850               0.773
7           3.562               3.239
8           4.353               3.958
9           −2.958              −2.690
10          −1.724              −1.568
==========  ==================  ===============

The mean is 0.870 mV and vos = 3.826 mV (vos_mv and vos_mean_mv of the
bench). The corner run without mismatch, which the bench used before, gave
−6e-8 mV at tt (commit 67107c5), which is numerical rest alone. The input column is Vod times 0.9093, the output
factor of the same run. The same seeds in the offset row of
`signoff run signoff/ramsense.toml` at commit cf39337, whose netlist is
that of commit db88f0d, gave the magnitudes of the Vod column to the digits
printed, from the offset bench's power-up transient
(doc/records/offset_samples.csv).

A user scales vos to the case at hand. A k-sigma worst case is k × vos with
the sign of the case (3 × 3.83 mV = 11.5 mV at tt), and a random part
draws its offset from a normal distribution of standard deviation abs(vos).
The sign carries no weight, because the mean of ten samples lies
within its own standard error (vos / √10 = 1.2 mV). With ten samples the
sigma itself is known to about ±24 % (one standard error).

4. Agreement
============

.. include:: records/model_agreement.rst

5. Limits of the model
======================

The model has no slew limit, so a full-scale step on it shows the
small-signal response alone. It has no path from the input common mode to
the output, so it gives no shift for the common-mode input tone. Its supply
current does not follow the load, and it makes no noise. These are not
used by any record.

6. Failures met
===============

6.1 Open-loop gain four times too high
--------------------------------------

The first open-loop run left the feedback network's input side on the
mirror model (100 kohm ∥ 2 pF). The outputs then carried Rf in series with
100 kohm, and the gain read 84.3 dB at tt (a trial of the bench on the
extracted netlist of commit f603d5d). The closed loop holds that side at
virtual ground, so the outputs carry Rf to ground, and the gain that the
closed loop sees (the input over the output in a closed-loop ac run of the
same netlist from 1 mHz to 100 Hz) is 71.9 dB. Two 1 F capacitors now hold
the feedback network's input side at AC ground, and the open-loop run gives
71.85 dB at tt (make records at commit 7a46845), the same as the closed
loop.

6.2 Rectification bands between distant points
----------------------------------------------

The first fit placed its bands at 1, 10 and 100 MHz, 433 MHz and 1.2 GHz.
Above 1.2 GHz the top band falls off while the transistor shift keeps
rising, and at 2.4 GHz the model gave 0.18 of the transistor shift (tt, a
supply-tone run at 2.4 GHz with the corner's extracted netlist). The bands
now run to 2.4 GHz, the edge of the record, and sit at 250 and 700 MHz in
place of 433 MHz and 1.2 GHz. Note that these centres were chosen after
transistor runs at tt at 3, 30, 250 and 700 MHz and 2.4 GHz beside the
first fit's own points, so the tt spot checks of the frequency record are
not independent of that choice. The spot checks at ss_cold and those of
the amplitude and linearity records played no part in it.

6.3 Tone runs too short above 700 MHz
-------------------------------------

The tone benches settled for 40 tone periods before their 20-period
window, which is 17 ns at 2.4 GHz. The closed loop settles with a time
constant near 15 ns, so the shift was read before it had settled, on the
transistors and on the model alike, and each settled differently. At tt
the transistor shift at 2.4 GHz read 0.0265 mV after 40 periods and
0.0173 mV after 240, and at 1.2 GHz 0.0062 mV against 0.0055 mV (the
supply-tone deck on the tt netlist of the records run at commit 3a6987c,
run outside the records). The model, fitted to the short runs, missed its
own fit point at 2.4 GHz by 65 % in that records run. The tone benches now
settle for at least 40 periods and 100 ns (benches/measure/tone_average.sp).
At 100 MHz this changes nothing, and at 433 MHz it adds four periods.

6.4 Tone runs that reached their end judged short
-------------------------------------------------

With 70 settling periods at 700 MHz the stop time is 128.571428 ns, which
reaches tran rounded to six digits (128.571 ns). The tone bench's check,
which wanted the run to reach its stop time within a millionth, then read
every run at 700 MHz as stopped early and printed no shift, so the model
bench failed at every corner. A run now stops early only when it ends more
than half a step short (benches/measure/tone_shift.sp).

6.5 Linearity record missed after the offset was fitted
-------------------------------------------------------

Once vos came from mismatch samples, the records run at commit 0984297
missed all 72 spot checks of the linearity record. At tt and −100 uA the
model gave −0.99663 V and the transistors −1.00084 V, 4.2 mV apart, which
is the model's 3.83 mV of input offset through the closed loop. The corner
transistors carry no mismatch, so the record set a model with an offset
beside transistors without one. Where a record sets the model's output
beside the corner transistors (linearity and the full-scale step), the
model now runs with vos at zero and every other fitted parameter as
fitted, and the 1 mV band is unchanged (model/records.tcl).
