rc clock capture for measurement test cases
vsup vdd 0 0.7
vclk in 0 pulse(0 0.7 100p 20p 20p 480p 1n)
rdrv in out 1k
cload out 0 20f
rleak vdd out 100k
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 10p 3n 0 10p

wrdata rc_clock.txt v(in) v(out) i(vsup)
echo jacamar_done
.endc
.end
