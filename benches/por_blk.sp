por_blk: power-on reset on vddl: first power-up, losses of 0.1, 1 and 30 us, a 1 ms ramp, static current

* one copy a case, each from its own vddl source through 1 Ohm and an ammeter; a loss is vddl
* held at 0 V for its length, between edges of 1 ns or 100 ns; every copy first powers up
* from 0 V in 5 us and has until 20 us to release. por_n loads one kit input, powered ahead of
* the ammeter, and 10 fF of wire
.param tl = 20u
.param ef = 1n
.param es = 100n

* first power-up alone, then steady: release and static current
Vs0 s0 0 PWL(0 0 5u {vddl})
* losses with 1 ns edges
Vs1 s1 0 PWL(0 0 5u {vddl} {tl} {vddl} {tl+ef} 0 {tl+ef+0.1u} 0 {tl+2*ef+0.1u} {vddl})
Vs2 s2 0 PWL(0 0 5u {vddl} {tl} {vddl} {tl+ef} 0 {tl+ef+1u} 0 {tl+2*ef+1u} {vddl})
Vs3 s3 0 PWL(0 0 5u {vddl} {tl} {vddl} {tl+ef} 0 {tl+ef+30u} 0 {tl+2*ef+30u} {vddl})
* losses with 100 ns edges
Vs4 s4 0 PWL(0 0 5u {vddl} {tl} {vddl} {tl+es} 0 {tl+es+0.1u} 0 {tl+2*es+0.1u} {vddl})
Vs5 s5 0 PWL(0 0 5u {vddl} {tl} {vddl} {tl+es} 0 {tl+es+1u} 0 {tl+2*es+1u} {vddl})
Vs6 s6 0 PWL(0 0 5u {vddl} {tl} {vddl} {tl+es} 0 {tl+es+30u} 0 {tl+2*es+30u} {vddl})
* 1 ms ramp from 0 V
Vs7 s7 0 PWL(0 0 1m {vddl} 1.1m {vddl})

R0 s0 a0 1
R1 s1 a1 1
R2 s2 a2 1
R3 s3 a3 1
R4 s4 a4 1
R5 s5 a5 1
R6 s6 a6 1
R7 s7 a7 1
Vi0 a0 v0 0
Vi1 a1 v1 0
Vi2 a2 v2 0
Vi3 a3 v3 0
Vi4 a4 v4 0
Vi5 a5 v5 0
Vi6 a6 v6 0
Vi7 a7 v7 0

Xp0 v0 0 p0 por
Xp1 v1 0 p1 por
Xp2 v2 0 p2 por
Xp3 v3 0 p3 por
Xp4 v4 0 p4 por
Xp5 v5 0 p5 por
Xp6 v6 0 p6 por
Xp7 v7 0 p7 por
Cw0 p0 0 10f
Cw1 p1 0 10f
Cw2 p2 0 10f
Cw3 p3 0 10f
Cw4 p4 0 10f
Cw5 p5 0 10f
Cw6 p6 0 10f
Cw7 p7 0 10f
Xl0 l0 p0 a0 0 sg13g2_inv_1
Xl1 l1 p1 a1 0 sg13g2_inv_1
Xl2 l2 p2 a2 0 sg13g2_inv_1
Xl3 l3 p3 a3 0 sg13g2_inv_1
Xl4 l4 p4 a4 0 sg13g2_inv_1
Xl5 l5 p5 a5 0 sg13g2_inv_1
Xl6 l6 p6 a6 0 sg13g2_inv_1
Xl7 l7 p7 a7 0 sg13g2_inv_1

.csparam vdl = {vddl}
.csparam tloss = {tl}
.control
save v(v0) v(p0) i(vi0) v(v1) v(p1) v(v2) v(p2) v(v3) v(p3) v(v4) v(p4) v(v5) v(p5) v(v6) v(p6)
+ v(v7) v(p7)
tran 10n 1.1m 0 50n
let hv = vdl/2
let v90 = vdl*0.9
let t_end = time[length(time)-1]
let ran = 1
if t_end < 1.0999m
  let ran = 0
end

* first power-up: release, vddl at release, one rising edge only
let t_up = -1
let t_rel0 = -1
let t_rel0b = -1
meas tran t_up when v(v0)=$&v90 rise=1
meas tran t_rel0 when v(p0)=$&hv rise=1
meas tran t_rel0b when v(p0)=$&hv rise=2
let up_hold_us = 999
let up_edges = 0
if t_rel0 > 0
  let up_edges = 1
  if t_up > 0
    let up_hold_us = (t_rel0 - t_up)*1e6
  end
end
if t_rel0b > 0
  let up_edges = 2
end
* static current, 30 us after the ramp
let i0 = 1
meas tran i0 avg i(vi0) from=35u to=50u
let i_static_na = i0*1e9
if ran = 0
  let i_static_na = 999
end

* losses: from vddl back at 90% after the loss, por_n's lowest level as a fraction of vddl over
* 0.5 us, and its highest from vddl back at half (what is left on por_n from before the loss),
* the time to por_n's rise, and its rising edges from the loss on (one is clean)
let k = 1
let ts = tloss - 1u
while k <= 6
  let t_ret = -1
  let t_rel = -1
  let t_rel2 = -1
  let pmin = 99
  let pmax = 99
  let t_half = -1
  let vmin = 99
  if k = 1
    meas tran t_ret when v(v1)=$&v90 rise=1 from=$&ts
    meas tran vmin min v(v1) from=$&ts to=$&t_end
  end
  if k = 2
    meas tran t_ret when v(v2)=$&v90 rise=1 from=$&ts
    meas tran vmin min v(v2) from=$&ts to=$&t_end
  end
  if k = 3
    meas tran t_ret when v(v3)=$&v90 rise=1 from=$&ts
    meas tran vmin min v(v3) from=$&ts to=$&t_end
  end
  if k = 4
    meas tran t_ret when v(v4)=$&v90 rise=1 from=$&ts
    meas tran vmin min v(v4) from=$&ts to=$&t_end
  end
  if k = 5
    meas tran t_ret when v(v5)=$&v90 rise=1 from=$&ts
    meas tran vmin min v(v5) from=$&ts to=$&t_end
  end
  if k = 6
    meas tran t_ret when v(v6)=$&v90 rise=1 from=$&ts
    meas tran vmin min v(v6) from=$&ts to=$&t_end
  end
  let low_frac = 99
  let peak_frac = 99
  let hold_us = 999
  let edges = 0
  if t_ret > 0
    let tw = t_ret + 0.5u
    if k = 1
      meas tran t_half when v(v1)=$&hv rise=1 from=$&ts
      meas tran pmax max v(p1) from=$&t_half to=$&tw
      meas tran pmin min v(p1) from=$&t_ret to=$&tw
      meas tran t_rel when v(p1)=$&hv rise=1 from=$&ts
      meas tran t_rel2 when v(p1)=$&hv rise=2 from=$&ts
    end
    if k = 2
      meas tran t_half when v(v2)=$&hv rise=1 from=$&ts
      meas tran pmax max v(p2) from=$&t_half to=$&tw
      meas tran pmin min v(p2) from=$&t_ret to=$&tw
      meas tran t_rel when v(p2)=$&hv rise=1 from=$&ts
      meas tran t_rel2 when v(p2)=$&hv rise=2 from=$&ts
    end
    if k = 3
      meas tran t_half when v(v3)=$&hv rise=1 from=$&ts
      meas tran pmax max v(p3) from=$&t_half to=$&tw
      meas tran pmin min v(p3) from=$&t_ret to=$&tw
      meas tran t_rel when v(p3)=$&hv rise=1 from=$&ts
      meas tran t_rel2 when v(p3)=$&hv rise=2 from=$&ts
    end
    if k = 4
      meas tran t_half when v(v4)=$&hv rise=1 from=$&ts
      meas tran pmax max v(p4) from=$&t_half to=$&tw
      meas tran pmin min v(p4) from=$&t_ret to=$&tw
      meas tran t_rel when v(p4)=$&hv rise=1 from=$&ts
      meas tran t_rel2 when v(p4)=$&hv rise=2 from=$&ts
    end
    if k = 5
      meas tran t_half when v(v5)=$&hv rise=1 from=$&ts
      meas tran pmax max v(p5) from=$&t_half to=$&tw
      meas tran pmin min v(p5) from=$&t_ret to=$&tw
      meas tran t_rel when v(p5)=$&hv rise=1 from=$&ts
      meas tran t_rel2 when v(p5)=$&hv rise=2 from=$&ts
    end
    if k = 6
      meas tran t_half when v(v6)=$&hv rise=1 from=$&ts
      meas tran pmax max v(p6) from=$&t_half to=$&tw
      meas tran pmin min v(p6) from=$&t_ret to=$&tw
      meas tran t_rel when v(p6)=$&hv rise=1 from=$&ts
      meas tran t_rel2 when v(p6)=$&hv rise=2 from=$&ts
    end
    if pmin < 99
      let low_frac = pmin/vdl
    end
    if pmax < 99
      let peak_frac = pmax/vdl
    end
    if t_rel > t_ret
      let hold_us = (t_rel - t_ret)*1e6
      let edges = 1
    end
    if t_rel2 > 0
      let edges = 2
    end
  end
  if vmin > 0.01
    let low_frac = 99
  end
  if k = 1
    let loss_f0u1_low = low_frac
    let loss_f0u1_peak = peak_frac
    let loss_f0u1_hold_us = hold_us
    let loss_f0u1_edges = edges
  end
  if k = 2
    let loss_f1u_low = low_frac
    let loss_f1u_peak = peak_frac
    let loss_f1u_hold_us = hold_us
    let loss_f1u_edges = edges
  end
  if k = 3
    let loss_f30u_low = low_frac
    let loss_f30u_peak = peak_frac
    let loss_f30u_hold_us = hold_us
    let loss_f30u_edges = edges
  end
  if k = 4
    let loss_s0u1_low = low_frac
    let loss_s0u1_peak = peak_frac
    let loss_s0u1_hold_us = hold_us
    let loss_s0u1_edges = edges
  end
  if k = 5
    let loss_s1u_low = low_frac
    let loss_s1u_peak = peak_frac
    let loss_s1u_hold_us = hold_us
    let loss_s1u_edges = edges
  end
  if k = 6
    let loss_s30u_low = low_frac
    let loss_s30u_peak = peak_frac
    let loss_s30u_hold_us = hold_us
    let loss_s30u_edges = edges
  end
  let k = k + 1
end

* 1 ms ramp: vddl when por_n first passes half of vddl, and its rising edges
let ramp_vddl_v = 999
let ramp_edges = 0
let t_r1 = -1
let t_r2 = -1
let ramp_half = v(p7) - 0.5*v(v7)
let t03 = 1m
meas tran t03 when v(v7)=0.3 rise=1
meas tran t_r1 when ramp_half=0 rise=1 from=$&t03
meas tran t_r2 when ramp_half=0 rise=2 from=$&t03
if t_r1 > 0
  meas tran ramp_vddl_v find v(v7) at=t_r1
  let ramp_edges = 1
end
if t_r2 > 0
  let ramp_edges = 2
end
* por_n's highest level while vddl is below 0.8 V
let ramp_low_max_v = 99
let t08 = -1
meas tran t08 when v(v7)=0.8 rise=1
if t08 > 0
  meas tran ramp_low_max_v max v(p7) from=$&t03 to=$&t08
end
if ran = 0
  let ramp_vddl_v = 999
end

print up_hold_us up_edges i_static_na
print loss_f0u1_low loss_f0u1_peak loss_f0u1_hold_us loss_f0u1_edges
print loss_f1u_low loss_f1u_peak loss_f1u_hold_us loss_f1u_edges
print loss_f30u_low loss_f30u_peak loss_f30u_hold_us loss_f30u_edges
print loss_s0u1_low loss_s0u1_peak loss_s0u1_hold_us loss_s0u1_edges
print loss_s1u_low loss_s1u_peak loss_s1u_hold_us loss_s1u_edges
print loss_s30u_low loss_s30u_peak loss_s30u_hold_us loss_s30u_edges
print ramp_vddl_v ramp_edges ramp_low_max_v
.endc
.end
