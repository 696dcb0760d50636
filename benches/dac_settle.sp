dac bench: DAC settling after six code steps
* =============================================================================
* dac_settle.sp            DAC output after code steps, one per slot pair
* =============================================================================
.param slot  = 10n
.param edge  = 20p
.param stop  = {12*slot}

* -----------------------------------------------------------------------------
* Codes
* -----------------------------------------------------------------------------
* Each step holds its first code for one slot and its second for the next.
.param from0 = 0   to0 = 63
.param from1 = 63  to1 = 0
.param from2 = 31  to2 = 32
.param from3 = 32  to3 = 31
.param from4 = 15  to4 = 16
.param from5 = 47  to5 = 48

.func bit(code, k) {floor(code/2**k)-2*floor(code/2**(k+1))}

* Bit k of each code in turn. Every change takes edge, except at t = 0.
.subckt codebit out params: k=0
vbit    out     0       PWL(0 {vdd*bit(from0,k)} {1*slot} {vdd*bit(from0,k)}
+ {1*slot+edge} {vdd*bit(to0,k)} {2*slot} {vdd*bit(to0,k)}
+ {2*slot+edge} {vdd*bit(from1,k)} {3*slot} {vdd*bit(from1,k)}
+ {3*slot+edge} {vdd*bit(to1,k)} {4*slot} {vdd*bit(to1,k)}
+ {4*slot+edge} {vdd*bit(from2,k)} {5*slot} {vdd*bit(from2,k)}
+ {5*slot+edge} {vdd*bit(to2,k)} {6*slot} {vdd*bit(to2,k)}
+ {6*slot+edge} {vdd*bit(from3,k)} {7*slot} {vdd*bit(from3,k)}
+ {7*slot+edge} {vdd*bit(to3,k)} {8*slot} {vdd*bit(to3,k)}
+ {8*slot+edge} {vdd*bit(from4,k)} {9*slot} {vdd*bit(from4,k)}
+ {9*slot+edge} {vdd*bit(to4,k)} {10*slot} {vdd*bit(to4,k)}
+ {10*slot+edge} {vdd*bit(from5,k)} {11*slot} {vdd*bit(from5,k)}
+ {11*slot+edge} {vdd*bit(to5,k)} {12*slot} {vdd*bit(to5,k)})
.ends

.options method=trap

* -----------------------------------------------------------------------------
* Supply and code bits
* -----------------------------------------------------------------------------
* Each bit comes through 1 kohm.
vsup    vdd     0       {vdd}
xc0     c0_src  codebit k=0
rc0     c0_src  c0      1k
xc1     c1_src  codebit k=1
rc1     c1_src  c1      1k
xc2     c2_src  codebit k=2
rc2     c2_src  c2      1k
xc3     c3_src  codebit k=3
rc3     c3_src  c3      1k
xc4     c4_src  codebit k=4
rc4     c4_src  c4      1k
xc5     c5_src  codebit k=5
rc5     c5_src  c5      1k

* -----------------------------------------------------------------------------
* DAC and comparator input
* -----------------------------------------------------------------------------
Xdac    c0 c1 c2 c3 c4 c5 out vdd 0 dac
Cload   out     0       1f

.tran 2p {stop} 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(out)
echo jacamar_done
.endc
.end
