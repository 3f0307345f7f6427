npn13G2 early voltages at the core current

* FORWARD, VCB STEPPED AT FIXED VBE
ifind 0 bd 2u
xdiode bd bd 0 0 npn13G2
vbf bf 0 0.7
vcf cf 0 0.7
xfwd cf bf 0 0 npn13G2

* REVERSE, VEB STEPPED AT FIXED VBC
vbr br 0 0.7
ver er br 0
xrev 0 br er 0 npn13G2

* UNIT AT THE Q2 DENSITY
ifind8 0 bd8 0.25u
xdiode8 bd8 bd8 0 0 npn13G2

.control
set noaskquit
foreach tval -40 27 125
  option temp=$tval
  echo "temp_c = $tval"

  * VBE at VCB = 0 for 2 uA and 0.25 uA a unit
  op
  let v1 = v(bd)
  let v8 = v(bd8)
  set vbe1 = "$&v1"
  set vbe8 = "$&v8"
  echo "vbe_2u_v = $vbe1"
  destroy all

  * forward: VCB from 0 to 1 V, Early voltage from the least-squares slope
  foreach vbe $vbe1 $vbe8
    alter vbf dc = $vbe
    let vstop = $vbe + 1
    set vstopv = "$&vstop"
    dc vcf $vbe $vstopv 0.05
    let ic = -i(vcf)
    let x = v(cf) - $vbe
    let xm = mean(x)
    let ym = mean(ic)
    let slope = mean((x - xm) * (ic - ym)) / mean((x - xm) * (x - xm))
    let vaf = ic[0] / slope
    let ic0 = ic[0]
    echo "vaf_v = $&vaf  (vbe $vbe, ic $&ic0)"
    destroy all
  end

  * reverse: VBC for 2 uA of emitter current at VBE = 0, then VEB from 0 to 1 V
  alter ver dc = 0
  dc vbr 0.4 1.2 0.0005
  let ie = -i(ver)
  meas dc vbc2u when ie=2e-6
  set vbcr = "$&vbc2u"
  destroy all
  alter vbr dc = $vbcr
  dc ver 0 1 0.05
  let ie = -i(ver)
  let x = v(er) - v(br)
  let xm = mean(x)
  let ym = mean(ie)
  let slope = mean((x - xm) * (ie - ym)) / mean((x - xm) * (x - xm))
  let var = ie[0] / slope
  let ie0 = ie[0]
  echo "var_v = $&var  (vbc $vbcr, ie $&ie0)"
  destroy all
end
rusage all
.endc
.end
