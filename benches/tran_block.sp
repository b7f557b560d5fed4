ramsense tran full-scale step, one block drawn
* ---------------------------------------------------------------------------
* tran_block.sp    Full-scale step around one drawn block
* ---------------------------------------------------------------------------

* A drawn block's configuration lists that block alone, so the deck brings
* every leaf block as a schematic. Sign-off drops the copy of the listed one.
.include $ROOT/cells/ramsense_stage1.spice
.include $ROOT/cells/ramsense_stage2.spice
.include $ROOT/cells/ramsense_cmfb1.spice
.include $ROOT/cells/ramsense_cmfb2.spice
.include $ROOT/cells/ramsense_bias.spice
.include $ROOT/cells/ramsense_feedback.spice
.include $ROOT/cells/ramsense_modulator.spice
.include $ROOT/cells/ramsense_aux.spice
.include $ROOT/cells/ramsense_null.spice
.include $ROOT/cells/ramsense_levelup.spice
.include $ROOT/cells/ramsense_watchdog.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/tran_stimulus.sp
.end
