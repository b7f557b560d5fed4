zt measure, a deck without the outp node must give no figure
* expect: fail zt_err_pct
IMIR iinn iinp dc 0
RP iinp 0 10k
RN iinn 0 10k
RO outn 0 1k
.control
dc IMIR -50u 50u 5u
.include $ROOT/benches/measure/zt.sp
.endc
.end
