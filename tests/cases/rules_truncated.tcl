# ---------------------------------------------------------------------------
# rules_truncated.tcl    A GDS cut short must not pass
# ---------------------------------------------------------------------------
# expect: error

load case

box 0um 0um 2um 1um
paint metal1
gds write case.gds

# keep the first 60 bytes only
set channel [open case.gds r+]
chan truncate $channel 60
close $channel
quit -noprompt
