* ---------------------------------------------------------------------------
* fixture.sp    ramsense on its board, shared by the benches
* ---------------------------------------------------------------------------

.include $ROOT/cells/ramsense_null_loop.spice
.include $ROOT/cells/ramsense_amp.spice
.include $ROOT/cells/ramsense.spice
.include $ROOT/benches/board.sp
.include $ROOT/benches/logic.sp

XDUT vdd 0 iinp iinn outp outn ibias vddd pha phb dma dmb smp en ramsense
