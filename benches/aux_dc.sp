auxiliary pair DC linearity sweep
.include circuits/transconductor.sp

* bias stand-in, diode fed by a current that follows the constant-gm trend over temperature
VDD vdd 0 {vdd}
VSS vss 0 0
BBIAS pbias 0 i=100u*(1 + 2.945e-3*(temper-27) - 6.18e-6*(temper-27)*(temper-27))
XBD pbias pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5
BTEMP tcelsius 0 v=temper

* inputs, antisymmetric around vcm
VD vd 0 0
EP in_p 0 vol={0.21*vdd}+0.5*v(vd)
EN in_n 0 vol={0.21*vdd}-0.5*v(vd)

* one copy per code, outputs held at the common-mode target
* code 0 (000)
XP0 in_p in_n op0 on0 tm0 ta0 vdd ds_pairs
VTM0 tmt0 tm0 0
VTA0 tat0 ta0 0
XT0 tmt0 tat0 vss vss vss pbias vdd vss ds_tails
XL0 op0 on0 vss ds_loads
VOP0 op0 0 {0.375*vdd}
VON0 on0 0 {0.375*vdd}
* code 1 (001)
XP1 in_p in_n op1 on1 tm1 ta1 vdd ds_pairs
VTM1 tmt1 tm1 0
VTA1 tat1 ta1 0
XT1 tmt1 tat1 vdd vss vss pbias vdd vss ds_tails
XL1 op1 on1 vss ds_loads
VOP1 op1 0 {0.375*vdd}
VON1 on1 0 {0.375*vdd}
* code 2 (010)
XP2 in_p in_n op2 on2 tm2 ta2 vdd ds_pairs
VTM2 tmt2 tm2 0
VTA2 tat2 ta2 0
XT2 tmt2 tat2 vss vdd vss pbias vdd vss ds_tails
XL2 op2 on2 vss ds_loads
VOP2 op2 0 {0.375*vdd}
VON2 on2 0 {0.375*vdd}
* code 3 (011)
XP3 in_p in_n op3 on3 tm3 ta3 vdd ds_pairs
VTM3 tmt3 tm3 0
VTA3 tat3 ta3 0
XT3 tmt3 tat3 vdd vdd vss pbias vdd vss ds_tails
XL3 op3 on3 vss ds_loads
VOP3 op3 0 {0.375*vdd}
VON3 on3 0 {0.375*vdd}
* code 4 (100)
XP4 in_p in_n op4 on4 tm4 ta4 vdd ds_pairs
VTM4 tmt4 tm4 0
VTA4 tat4 ta4 0
XT4 tmt4 tat4 vss vss vdd pbias vdd vss ds_tails
XL4 op4 on4 vss ds_loads
VOP4 op4 0 {0.375*vdd}
VON4 on4 0 {0.375*vdd}
* code 5 (101)
XP5 in_p in_n op5 on5 tm5 ta5 vdd ds_pairs
VTM5 tmt5 tm5 0
VTA5 tat5 ta5 0
XT5 tmt5 tat5 vdd vss vdd pbias vdd vss ds_tails
XL5 op5 on5 vss ds_loads
VOP5 op5 0 {0.375*vdd}
VON5 on5 0 {0.375*vdd}
* code 6 (110)
XP6 in_p in_n op6 on6 tm6 ta6 vdd ds_pairs
VTM6 tmt6 tm6 0
VTA6 tat6 ta6 0
XT6 tmt6 tat6 vss vdd vdd pbias vdd vss ds_tails
XL6 op6 on6 vss ds_loads
VOP6 op6 0 {0.375*vdd}
VON6 on6 0 {0.375*vdd}
* code 7 (111)
XP7 in_p in_n op7 on7 tm7 ta7 vdd ds_pairs
VTM7 tmt7 tm7 0
VTA7 tat7 ta7 0
XT7 tmt7 tat7 vdd vdd vdd pbias vdd vss ds_tails
XL7 op7 on7 vss ds_loads
VOP7 op7 0 {0.375*vdd}
VON7 on7 0 {0.375*vdd}
* loaded copies, outputs free under an ideal common-mode loop, so output swing is included
EREF vref 0 vdd 0 0.375
XV0 in_p in_n vp0 vn0 vss vss vss pbias vdd vss transconductor
BVP0 vp0 0 i=0.5*((v(vp0)+v(vn0))/2-v(vref))
BVN0 vn0 0 i=0.5*((v(vp0)+v(vn0))/2-v(vref))
XV1 in_p in_n vp1 vn1 vdd vss vss pbias vdd vss transconductor
BVP1 vp1 0 i=0.5*((v(vp1)+v(vn1))/2-v(vref))
BVN1 vn1 0 i=0.5*((v(vp1)+v(vn1))/2-v(vref))
XV2 in_p in_n vp2 vn2 vss vdd vss pbias vdd vss transconductor
BVP2 vp2 0 i=0.5*((v(vp2)+v(vn2))/2-v(vref))
BVN2 vn2 0 i=0.5*((v(vp2)+v(vn2))/2-v(vref))
XV3 in_p in_n vp3 vn3 vdd vdd vss pbias vdd vss transconductor
BVP3 vp3 0 i=0.5*((v(vp3)+v(vn3))/2-v(vref))
BVN3 vn3 0 i=0.5*((v(vp3)+v(vn3))/2-v(vref))
XV4 in_p in_n vp4 vn4 vss vss vdd pbias vdd vss transconductor
BVP4 vp4 0 i=0.5*((v(vp4)+v(vn4))/2-v(vref))
BVN4 vn4 0 i=0.5*((v(vp4)+v(vn4))/2-v(vref))
XV5 in_p in_n vp5 vn5 vdd vss vdd pbias vdd vss transconductor
BVP5 vp5 0 i=0.5*((v(vp5)+v(vn5))/2-v(vref))
BVN5 vn5 0 i=0.5*((v(vp5)+v(vn5))/2-v(vref))
XV6 in_p in_n vp6 vn6 vss vdd vdd pbias vdd vss transconductor
BVP6 vp6 0 i=0.5*((v(vp6)+v(vn6))/2-v(vref))
BVN6 vn6 0 i=0.5*((v(vp6)+v(vn6))/2-v(vref))
XV7 in_p in_n vp7 vn7 vdd vdd vdd pbias vdd vss transconductor
BVP7 vp7 0 i=0.5*((v(vp7)+v(vn7))/2-v(vref))
BVN7 vn7 0 i=0.5*((v(vp7)+v(vn7))/2-v(vref))

.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8 itl1=500 itl2=500 rshunt=1e12 gmin=1e-11
.control
* report the operating point at code 4
op
let i_tail_main = i(vtm4)
let vsd_tail = v(vdd) - v(tm4)
let vdsat_tail = @n.xt4.xtm.nsg13_lv_pmos[vdss]
let headroom_tail_main = vsd_tail - vdsat_tail
let vsd_unit = v(vdd) - v(xt4.d2)
let vdsat_unit = @n.xt4.xu2a.nsg13_lv_pmos[vdss]
let headroom_tail_aux = vsd_unit - vdsat_unit
let vsd_aux = v(ta4) - v(op4)
let vdsat_aux = @n.xp4.xap.nsg13_lv_pmos[vdss]
let vsd_main = v(tm4) - v(op4)
let vdsat_main = @n.xp4.xmp.nsg13_lv_pmos[vdss]
print i_tail_main vsd_tail vdsat_tail headroom_tail_main vsd_unit vdsat_unit headroom_tail_aux
let vsd_aux_budget = 4*1.380649e-23*(v(tcelsius)+273.15)/1.602177e-19 + 0.05
print vsd_aux vsd_aux_budget vdsat_aux vsd_main vdsat_main

* sweep one side only, the drive is antisymmetric so the differential current is odd
dc vd 0 0.01 5e-3
let h = 5e-3
let a1 = vector(8)
let a3 = vector(8)
let iaux = vector(8)
let a3v = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let id = i(vop$k) - i(von$k) - i(vop$k)[0] + i(von$k)[0]
  let d1 = id[1]/h
  let d2 = id[2]/(2*h)
  let a1[$k] = (4*d1 - d2)/3
  let a3[$k] = (2*id[2] - 4*id[1])/(12*h*h*h)
  let iaux[$k] = i(vta$k)[0]
  let x1 = a1[$k]
  let x3 = a3[$k]
  let xi = iaux[$k]
  echo "gm1_code$k = $&x1"
  echo "a3_code$k = $&x3"
  echo "i_aux_code$k = $&xi"
  let vo = v(vp$k) - v(vn$k) - v(vp$k)[0] + v(vn$k)[0]
  let g1 = (4*vo[1]/h - vo[2]/(2*h))/3
  let g3 = (2*vo[2] - 4*vo[1])/(12*h*h*h)
  let a3v[$k] = g3
  echo "av1_code$k = $&g1"
  echo "av3_code$k = $&g3"
end

* interpolate the zero crossing of a3 over the code range
let code_opt = -1
let i_aux_opt = -1
let code_best = 0
let a3_best = abs(a3[0])
foreach k 1 2 3 4 5 6 7
  if abs(a3[$k]) < a3_best
    let code_best = $k
    let a3_best = abs(a3[$k])
  end
end
foreach k 0 1 2 3 4 5 6
  let j = $k + 1
  if a3[$k] < 0
    if a3[j] >= 0
      let f = a3[$k]/(a3[$k] - a3[j])
      let code_opt = $k + f
      let i_aux_opt = iaux[$k] + f*(iaux[j] - iaux[$k])
    end
  end
end
let code_opt_loaded = -1
foreach k 0 1 2 3 4 5 6
  let j = $k + 1
  if a3v[$k] < 0
    if a3v[j] >= 0
      let code_opt_loaded = $k + a3v[$k]/(a3v[$k] - a3v[j])
    end
  end
end
echo "code_opt_loaded = $&code_opt_loaded"
let a3_ratio_best = a3[code_best]/a3[0]
let a1_ratio_best = a1[code_best]/a1[0]
echo "i_aux_opt = $&i_aux_opt"
echo "code_opt = $&code_opt"
echo "code_best = $&code_best"
echo "a3_ratio_best = $&a3_ratio_best"
echo "a1_ratio_best = $&a1_ratio_best"
.endc
.end
