* ---------------------------------------------------------------------------
* fixture.sp    Behavioural model of ramsense on its board
* ---------------------------------------------------------------------------

.include $ROOT/benches/board.sp

NDUT vdd 0 iinp iinn outp outn ibias ramsense_model
