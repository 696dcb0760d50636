dac bench: string DAC output at every code on DC
* =============================================================================
* dac_static.sp            DAC level at each of the 64 codes
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and code bits
* -----------------------------------------------------------------------------
* Each bit comes through 1 kohm. The control block sets the bits of each code.
vsup    vdd     0       {vdd}
vc0     c0_src  0       dc 0
rc0     c0_src  c0      1k
vc1     c1_src  0       dc 0
rc1     c1_src  c1      1k
vc2     c2_src  0       dc 0
rc2     c2_src  c2      1k
vc3     c3_src  0       dc 0
rc3     c3_src  c3      1k
vc4     c4_src  0       dc 0
rc4     c4_src  c4      1k
vc5     c5_src  0       dc 0
rc5     c5_src  c5      1k

* -----------------------------------------------------------------------------
* DAC and comparator input
* -----------------------------------------------------------------------------
Xdac    c0 c1 c2 c3 c4 c5 out vdd 0 dac
Cload   out     0       1f

* One operating point per code, levelN = v(out) at code N. The string
* current is read at code 0. The bit levels take vdd through .csparam,
* because @vsup[dc] reads one unit in the last place below 0.7 V, and that
* moved code 49 by 6 uV.
.csparam supply = {vdd}
.control
let code = 0
while code < 64
  alter vc0 dc = supply * (code - 2 * floor(code / 2))
  alter vc1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vc2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vc3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vc4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vc5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
  op
  let level{$&code} = v(out)
  print level{$&code}
  if code = 0
    let string = -i(vsup)
    print string
  end
  let code = code + 1
end
echo jacamar_done
.endc
.end
