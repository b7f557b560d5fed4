* ---------------------------------------------------------------------------
* board.sp    Board, bench current and loads around ramsense
* ---------------------------------------------------------------------------
* A bench drives supply (DC source node), ibias (bench current) and the two
* input currents into iinp and iinn; the tone benches couple into board.

* logic supply default, set by the corner in sign-off
.param vddd = 1.2

* bias-tee choke, board pad and pin model
* The pad and trace on the board side of the pin carry capacitance. Without
* it the node between the two inductors had none, and a chopped tran run at
* ff_cold stopped there on a timestep too small at the first EN edge.
LCHOKE supply board   10u
CBOARD board  0       1p
LPIN   board  pin     1n
RPIN   pin    vdd     0.2
CPIN   vdd    0       1p

* logic supply and its pin model
* No block of the continuous amplifier draws from VDDD, so the die node
* ends in the pin capacitance.
VDDDSUP supply_logic 0 {vddd}
LPIND   supply_logic pin_logic 1n
RPIND   pin_logic    vddd      0.2
CPIND   vddd         0         1p

* bench current source impedance
RIBIAS ibias  0       1meg
CIBIAS ibias  0       0.5p

* sense-FET mirror model
RMP    iinp   0       100k
CMP    iinp   0       2p
RMN    iinn   0       100k
CMN    iinn   0       2p

* sampling load
CLP    outp   0       2p
CLN    outn   0       2p
