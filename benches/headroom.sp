* headroom: the operating point that design review DR9 names, at VCC 2.35 V and -40 C with the
* slow MOS and the worst-case capacitor and HBT models, run by tools/headroom.sh once with the rppd
* and rsil at res_wcs and once at res_bcs (the preamble it writes picks the corner). IF and LO at
* their DC (an operating point), test mode off. Prints, over the macro's 48 if_gm devices, the
* lowest Vce and the highest Vbc; the if_gm tail's Vds; the lowest Vce of the quad's eight devices.
* Budgets (architecture, Budgets, headroom at 2.35 V, -40 C): if_gm Vce >= 0.75 V, Vbc <= +0.2 V,
* tail Vds >= 0.3 V, at both rppd corners.
.param vdd=2.35 dvdd=1.08
.param if_on=1 lo_on=1 lo_freq=4.9e9 tone=0 dvdd_on=1 rst=1 ten=0 tsel=0 tcal=0
.include rig.spice
Xtester TEST tester_volts
.control
op
let gm_vce_min = 10
let gm_vbc_max = -10
let k = 1
while k <= 48
  if k % 2 = 1
    let vc = v(xdut.xcore.ep)
    let vb = v(ifp)
  else
    let vc = v(xdut.xcore.en)
    let vb = v(ifn)
  end
  let ve = v(xdut.xcore.xgm.e{$&k})
  let vce = vc - ve
  let vbc = vb - vc
  if vce < gm_vce_min
    let gm_vce_min = vce
  end
  if vbc > gm_vbc_max
    let gm_vbc_max = vbc
  end
  let k = k + 1
end
let tail_vds = v(xdut.xcore.xgm.tail)
let q1 = v(xdut.xcore.cp) - v(xdut.xcore.ep)
let q2 = v(xdut.xcore.cn) - v(xdut.xcore.ep)
let q3 = v(xdut.xcore.cp) - v(xdut.xcore.en)
let q4 = v(xdut.xcore.cn) - v(xdut.xcore.en)
let quad_vce_min = q1
if q2 < quad_vce_min
  let quad_vce_min = q2
end
if q3 < quad_vce_min
  let quad_vce_min = q3
end
if q4 < quad_vce_min
  let quad_vce_min = q4
end
print gm_vce_min gm_vbc_max tail_vds quad_vce_min
.endc
.end
