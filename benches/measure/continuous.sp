* ---------------------------------------------------------------------------
* continuous.sp    Refusal of the chopper-stabilised mode
* ---------------------------------------------------------------------------

* The chopper-stabilised mode has no blocks yet, so a run at chop = 1 stops
* here, before any analysis, and gives no figure.
if chop <> 0
  echo "ramsense: chop = 1 asks for the chopper-stabilised mode, which is not built; no figure"
  quit
end
