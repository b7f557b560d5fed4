* ---------------------------------------------------------------------------
* logic.sp    Chopper logic in d_cosim, or its outputs held low
* ---------------------------------------------------------------------------
* A bench sets the parameters clk_stop and clk_restart to stop the clock
* (clockstop); every other bench leaves them past the end of its run.

* continuous unless the deck or the row sets chop
.param chop        = 0

.param clk_freq    = 32meg
.param clk_stop    = 1
.param clk_restart = 2
.param div         = 0
.csparam clk_freq = {clk_freq}
.csparam div      = {div}

* The flow's gate-level netlist runs in Icarus only in the chopped mode. In
* the continuous mode the logic is absent, and its outputs sit low through
* the same output resistance, as CHOP low holds them. A bench that needs an
* AC run ahead of its chopped transient sets logic_live to 0 and back to 1
* with alterparam, because Icarus runs once a process.
.param logic_live = 1
.if (chop * logic_live > 0.5)

* clock, reset and mode pins, 1.2 V logic through 50 ohm with 1 ns edges
VCLK   clk_source   0 pulse(0 {vddd} {0.5/clk_freq} 1n 1n {0.5/clk_freq - 1n} {1/clk_freq})
BCLK   clk_gated    0 v = (time < clk_stop || time > clk_restart) ? v(clk_source) : 0
RCLK   clk_gated    clk    50
VRST   rst_source   0 pwl(0 0 100n 0 101n {vddd})
RRST   rst_source   rst_n  50
VCHOP  chop_source  0 {vddd}
RCHOP  chop_source  chop_pin 50
VDIV1  div1_source  0 {vddd * floor(div / 2)}
RDIV1  div1_source  div1   50
VDIV0  div0_source  0 {vddd * (div - 2 * floor(div / 2))}
RDIV0  div0_source  div0   50

* logic
AIN    [clk rst_n chop_pin div1 div0] [clk_d rst_n_d chop_d div1_d div0_d] logic_in
ALOGIC [clk_d rst_n_d chop_d div1_d div0_d] [pha_d phb_d dma_d dmb_d smp_d en_d] logic_chopper
AOUT   [pha_d phb_d dma_d dmb_d smp_d en_d] [pha_drive phb_drive dma_drive dmb_drive smp_drive en_drive] logic_out

.model logic_in      adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
.model logic_chopper d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/logic/ramsense_chopper.vvp"]
.model logic_out     dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=150p t_fall=150p)

.else

VPHA   pha_drive 0 0
VPHB   phb_drive 0 0
VDMA   dma_drive 0 0
VDMB   dmb_drive 0 0
VSMP   smp_drive 0 0
VEN    en_drive  0 0

.endif

* stdcell output resistance, about that of an x1 driver
RPHA   pha_drive pha 2k
RPHB   phb_drive phb 2k
RDMA   dma_drive dma 2k
RDMB   dmb_drive dmb 2k
RSMP   smp_drive smp 2k
REN    en_drive  en  2k
