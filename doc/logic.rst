=========================================
Chopper logic ramsense_chopper
=========================================

1. Design
=========

ramsense_chopper clocks the null loop of the chopper-stabilised mode. It
divides CLK into chop periods of eight slots, decodes the modulator phases,
the demodulator windows and the sample pulse from a slot counter, and
synchronises the asynchronous CHOP request. It runs on the 1.2 V logic
supply VDDD, uses rising clock edges only, and registers every output, so
each edge of an output follows a clock edge by one clock-to-output delay
and the windows are set by counting. The RTL is rtl/ramsense_chopper.sv.
It holds 14 flip-flops and synthesises to 52 cells.

2. Ports
========

The ports are listed below. Every input and output is a VDDD logic level.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 24 to 40 MHz, 32 MHz nominal
   * - RST_N
     - in
     - asynchronous reset, active low
   * - CHOP
     - in
     - asynchronous, high selects the chopper-stabilised mode
   * - DIV[1:0]
     - in
     - static, 2^DIV clock cycles a slot
   * - PHA, PHB
     - out
     - modulator phases A and B
   * - DMA, DMB
     - out
     - demodulator windows of phases A and B
   * - SMP
     - out
     - sample of the integrator into the hold
   * - EN
     - out
     - null loop enabled

3. Chop period
==============

A chop period has eight slots of 2^DIV clock cycles, so the chop frequency
is fCLK / (8 x 2^DIV), 4 MHz at 32 MHz and DIV = 0. The table below gives
the outputs in each slot while EN is high.

.. list-table::
   :header-rows: 1

   * - Slot
     - PHA
     - PHB
     - DMA
     - DMB
     - SMP
   * - 0
     - 1
     - 0
     - 0
     - 0
     - 0
   * - 1, 2
     - 1
     - 0
     - window
     - 0
     - 0
   * - 3
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 4
     - 0
     - 1
     - 0
     - 0
     - 0
   * - 5, 6
     - 0
     - 1
     - 0
     - window
     - 0
   * - 7
     - 0
     - 0
     - 0
     - 0
     - 1

Each window is exactly the last two clock cycles of its two slots, whatever
DIV is. At DIV = 0 it covers slots 1 and 2 whole, and at DIV = 2 it is the
last two of the eight cycles of slots 1 and 2. The charge integrated per
period therefore does not depend on DIV. Slot 3 keeps PHA and PHB apart by
one slot, and SMP never coincides with a window.

4. Synchroniser and reset
=========================

CHOP passes through two flip-flops. The counter starts at slot 0, with EN
and PHA high, two clock cycles after the first rising edge that samples
CHOP high. Two clock cycles after the first edge that samples CHOP low, EN
and every other output go low together and the counter returns to slot 0,
so a period can be cut short. A CHOP
pulse shorter than a clock period that spans one rising edge gives one
clock cycle of slot 0 with EN high, and one that spans none is not seen.

RST_N low clears every flip-flop at once, without a clock, and holds every
output low. A release of RST_N close to a clock edge is harmless, because
the synchroniser comes out of reset low and holds the counter at its reset
state for two more edges.

5. Verification
===============

The testbench rtl/ramsense_chopper_tb.sv runs the RTL at 40 MHz beside a
reference model of the slot table that counts clock cycles from the start
of a period and includes the two-flop synchroniser. From a fixed seed it
raises and drops CHOP at random points at every DIV, sends CHOP pulses of
1 to 20 ns, and asserts RST_N in mid-period. At every falling clock edge it
compares the six outputs with the model and checks these invariants: PHA
and PHB are never high together, and never one right after the other
without a low cycle; SMP never coincides with a window; a window lies
inside its phase and lasts exactly two cycles unless EN falls; no output is
high while EN is low. It prints the count of failing comparisons and
invariants.

The reset test rtl/ramsense_chopper_reset_tb.sv starts with every input
unknown and the clock stopped, asserts RST_N, and counts every output bit
that is x or z, with the clock stopped, during reset with the clock
running, for four periods at each DIV after the release, and after a second
reset in mid-period.

Both run through rtl/bench.tcl in Icarus, and their rows are judged by
``signoff sim signoff/ramsense.toml logic reset flow --corner tt``, which
gave the figures below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Run
   * - logic
     - failures = 0 over 3,096 clock cycles
     - 0
     - RTL
   * - reset
     - unknowns = 0 over 734 samples of six outputs
     - 0
     - RTL

Both benches were also run by hand on the flow's synthesised netlist with
the kit's stdcell Verilog models (iverilog -gno-specify), and printed
failures = 0 and unknowns = 0. That run is not part of CI.

The planted fault logic_overlap_fault (tests/faults/logic_overlap.patch)
decodes PHA over slots 0 to 3, so the non-overlap slot is lost and PHA
falls at the edge where PHB rises. Applied to a copy, it makes the logic
bench print failures = 364, and sign-off's fault check reports it caught
by spec:logic_bench.

6. Implementation
=================

The logic goes through the kit's stock OpenROAD flow with flow/config.mk
and flow/ramsense_chopper.sdc, run by flow/run.tcl. The SDC sets CLK at the
40 MHz top of its range (25 ns), 0.25 ns of setup and 0.10 ns of hold
uncertainty, a 1 ns clock transition, 5 ns input and output delays, a
sg13g2_buf_2 driver on each input and 20 fF on each output. The flow repairs
the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners
together. flow/run.tcl then reads the routed database and its extracted
parasitics in OpenSTA at one corner a session, with a derate of 0.95 early
and 1.05 late, and prints the routing violations of the detailed router's
report and the worst of setup and hold slack at each corner.

The figures below come from the flow bench of the sign-off run named in
section 5. One flow run takes about 46 s wall and 55 s of CPU time with
NUM_CORES = 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after synthesis
     - 52 (1,059.6 um²), 14 of them flip-flops
   * - Cells after routing, without fill
     - 69 (1,206.6 um²)
   * - Die
     - 94.43 um × 94.43 um, 36 % core utilisation
   * - Routing violations
     - 0
   * - Slack at the slow corner
     - 0.246 ns (hold), setup 18.358 ns
   * - Slack at the fast corner
     - 0.088 ns (hold), setup 19.180 ns
   * - Power at 40 MHz
     - 30.9 uW slow, 47.3 uW fast (flow's default activity)

The power figures are the flow's own report, with its default switching
activity, and are not a simulation of the chop sequence.

7. Co-simulation view
=====================

The chopped benches run the flow's synthesised netlist in ngspice through
d_cosim and Icarus. rtl/ramsense_chopper_cosim.sv wraps it with one input
vector and one output vector, whose bits are given below. d_cosim lists
each vector from its highest bit.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits, highest first
   * - in[4:0]
     - CLK, RST_N, CHOP, DIV[1], DIV[0]
   * - out[5:0]
     - PHA, PHB, DMA, DMB, SMP, EN

``make logic`` runs the flow's synthesis step alone into build/flow, gives
the netlist the stdcell models' timescale (without one Icarus runs it in
seconds), and compiles build/logic/ramsense_chopper.vvp with
``iverilog -g2012 -gno-specify -s ramsense_chopper_cosim``. A deck uses it
as follows.

::

    .model tologic  adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
    .model chopper  d_cosim simulation="ivlng" delay=10p
    +               sim_args=["$ROOT/build/logic/ramsense_chopper.vvp"]
    .model toanalog dac_bridge(out_low=0 out_high={vddd} out_undef=0.6
    +               t_rise=150p t_fall=150p)
    AIN  [clk rst chop div1 div0] [dclk drst dchop ddiv1 ddiv0] tologic
    ALOG [dclk drst dchop ddiv1 ddiv0] [dpha dphb ddma ddmb dsmp den] chopper
    AOUT [dpha dphb ddma ddmb dsmp den] [pha_s phb_s dma_s dmb_s smp_s en_s] toanalog

Note that d_cosim delays its outputs by 1 ns unless delay is given. With
delay = 10p the outputs cross 0.6 V 0.14 ns after the clock does, and with
the default 1.13 ns after it.

A smoke run at 32 MHz (CLK from 1.2 V through 50 ohm with 1 ns edges,
RST_N low for 100 ns, DIV = 0, CHOP high, each output through 2 kohm into
10 fF) kept every output low until the third clock edge after the release,
at 188.0 ns. The table below gives the first period's edges, at 0.6 V, with
a slot of 31.25 ns.

.. list-table::
   :header-rows: 1

   * - Output
     - Rise (ns)
     - Fall (ns)
     - Slots
   * - EN
     - 188.1
     - none in the run
     - from 0 on
   * - PHA
     - 188.1
     - 281.9
     - 0 to 2
   * - DMA
     - 219.4
     - 281.9
     - 1 and 2
   * - PHB
     - 313.1
     - 406.9
     - 4 to 6
   * - DMB
     - 344.4
     - 406.9
     - 5 and 6
   * - SMP
     - 406.9
     - 438.1
     - 7

The next period's PHA rose at 438.1 ns, 250 ns after the first.
