tyresamplebank select and clock generator timing
*=====================================================================
* select_timing.sp   phase order, slow edges and address hold
*=====================================================================
.include cells/tsb_cell.spice
.include cells/tsb_array.spice
.include cells/tsb_clkgen.spice
.include cells/tsb_select.spice
.include cells/tsb_bias.spice
* A looser reltol stalls the step size on VBN where many nodes switch. The
* shunt lets the operating point settle the cells' floating plates.
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 itl4=50

*---------------------------------------------------------------------
* supplies and bias
*---------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vload   vddl  0     {vdd}
Vmid    mid   0     1.2
Xbias   vbp   vbn   vdd   0     tsb_bias                      ; the macro's own bias, so t_bp sees its spread

*---------------------------------------------------------------------
* logic inputs, 1 ns edges through 100 Ohm
*---------------------------------------------------------------------
Vclk    clks  0     PULSE(0 {vdd} 20n 1n 1n 29n 70n)
Rclk    clks  clk   100
* five accesses, first with pins set 10 ns before CLK rises, then with
* every pin changed 1 ns before, at and 1 ns after the CLK fall of the
* access before
Vwr     wrs 0 PWL(0n {vdd} 150n {vdd} 151n 0 329n 0 330n {vdd} 469n {vdd} 470n 0 680n 0 681n {vdd} 820n {vdd} 821n 0 1031n 0 1032n {vdd} 1171n {vdd} 1172n 0)
Rwr     wrs wr 100
Vrd     rds 0 PWL(0n 0 150n 0 151n {vdd} 329n {vdd} 330n 0 469n 0 470n {vdd} 680n {vdd} 681n 0 820n 0 821n {vdd} 1031n {vdd} 1032n 0 1171n 0 1172n {vdd})
Rrd     rds rd 100
Vd1     d1s 0 PWL(0n 0 290n 0 291n {vdd} 329n {vdd} 330n 0 609n 0 610n {vdd} 680n {vdd} 681n 0 960n 0 961n {vdd} 1031n {vdd} 1032n 0 1311n 0 1312n {vdd})
Rd1     d1s d1 100
Vd0     d0s 0 PWL(0n 0 80n 0 81n {vdd} 150n {vdd} 151n 0 290n 0 291n {vdd} 329n {vdd} 330n 0 399n 0 400n {vdd} 469n {vdd} 470n 0 609n 0 610n {vdd} 680n {vdd} 681n 0 750n 0 751n {vdd} 820n {vdd} 821n 0 960n 0 961n {vdd} 1031n {vdd} 1032n 0 1101n 0 1102n {vdd} 1171n {vdd} 1172n 0 1311n 0 1312n {vdd})
Rd0     d0s d0 100
Vc1     c1s 0 PWL(0n 0 290n 0 291n {vdd} 329n {vdd} 330n 0 609n 0 610n {vdd} 680n {vdd} 681n 0 960n 0 961n {vdd} 1031n {vdd} 1032n 0 1311n 0 1312n {vdd})
Rc1     c1s c1 100
Vc0     c0s 0 PWL(0n 0 220n 0 221n {vdd} 290n {vdd} 291n 0 539n 0 540n {vdd} 609n {vdd} 610n 0 890n 0 891n {vdd} 960n {vdd} 961n 0 1241n 0 1242n {vdd} 1311n {vdd} 1312n 0)
Rc0     c0s c0 100

*---------------------------------------------------------------------
* blocks
*---------------------------------------------------------------------
Xclkgen clk phe phl phr idle vdd 0 tsb_clkgen
Xselect d1 d0 c1 c0 wr rd phe phl phr idle vbn
+ wt0 wt1 wt2 wt3 wb0 wb1 wb2 wb3 wbn0 wbn1 wbn2 wbn3
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15
+ rbn0 rbn1 rbn2 rbn3 rbn4 rbn5 rbn6 rbn7 rbn8 rbn9 rbn10 rbn11 rbn12 rbn13 rbn14 rbn15
+ zr vdd 0 tsb_select

*---------------------------------------------------------------------
* loads, amplifier side held at 1.2 V
*---------------------------------------------------------------------
Xarray  vcm sum out l0 l1 l2 l3
+ wt0 wt1 wt2 wt3 wb0 wb1 wb2 wb3 wbn0 wbn1 wbn2 wbn3
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15
+ rbn0 rbn1 rbn2 rbn3 rbn4 rbn5 rbn6 rbn7 rbn8 rbn9 rbn10 rbn11 rbn12 rbn13 rbn14 rbn15
+ vddl 0 tsb_array
Rvcm    vcm   mid   200
Rsum    sum   mid   1k
Rout    out   mid   1k
Rl0     l0    mid   1k
Rl1     l1    mid   1k
Rl2     l2    mid   1k
Rl3     l3    mid   1k
XMzr    out   zr    sum   0     sg13_hv_nmos w=2u l=0.45u    ; reset switch
Czr     zr    0     50f
Cwt0    wt0     0     100f
Cwb0    wb0     0     100f
Cwbn0    wbn0     0     100f
Cwt1    wt1     0     100f
Cwb1    wb1     0     100f
Cwbn1    wbn1     0     100f
Cwt2    wt2     0     100f
Cwb2    wb2     0     100f
Cwbn2    wbn2     0     100f
Cwt3    wt3     0     100f
Cwb3    wb3     0     100f
Cwbn3    wbn3     0     100f
Crt0    rt0     0     50f
Crb0    rb0     0     50f
Crbn0    rbn0     0     50f
Crt1    rt1     0     50f
Crb1    rb1     0     50f
Crbn1    rbn1     0     50f
Crt2    rt2     0     50f
Crb2    rb2     0     50f
Crbn2    rbn2     0     50f
Crt3    rt3     0     50f
Crb3    rb3     0     50f
Crbn3    rbn3     0     50f
Crt4    rt4     0     50f
Crb4    rb4     0     50f
Crbn4    rbn4     0     50f
Crt5    rt5     0     50f
Crb5    rb5     0     50f
Crbn5    rbn5     0     50f
Crt6    rt6     0     50f
Crb6    rb6     0     50f
Crbn6    rbn6     0     50f
Crt7    rt7     0     50f
Crb7    rb7     0     50f
Crbn7    rbn7     0     50f
Crt8    rt8     0     50f
Crb8    rb8     0     50f
Crbn8    rbn8     0     50f
Crt9    rt9     0     50f
Crb9    rb9     0     50f
Crbn9    rbn9     0     50f
Crt10   rt10    0     50f
Crb10   rb10    0     50f
Crbn10   rbn10    0     50f
Crt11   rt11    0     50f
Crb11   rb11    0     50f
Crbn11   rbn11    0     50f
Crt12   rt12    0     50f
Crb12   rb12    0     50f
Crbn12   rbn12    0     50f
Crt13   rt13    0     50f
Crb13   rb13    0     50f
Crbn13   rbn13    0     50f
Crt14   rt14    0     50f
Crb14   rb14    0     50f
Crbn14   rbn14    0     50f
Crt15   rt15    0     50f
Crb15   rb15    0     50f
Crbn15   rbn15    0     50f

*---------------------------------------------------------------------
* windows of the addressed switches, one per access of a sequence
*---------------------------------------------------------------------
Vwin0   win0  0     PULSE(0 1 18n 0.1n 0.1n 68n 350n)
Vwin1   win1  0     PULSE(0 1 88n 0.1n 0.1n 68n 350n)
Vwin2   win2  0     PULSE(0 1 158n 0.1n 0.1n 68n 350n)
Vwin3   win3  0     PULSE(0 1 228n 0.1n 0.1n 68n 350n)
Vwin4   win4  0     PULSE(0 1 298n 0.1n 0.1n 68n 350n)

.csparam vsupply = {vdd}
.control
save clk idle zr wt0 wt1 wt2 wt3 wb0 wb1 wb2 wb3 wbn0 wbn1 wbn2 wbn3
save rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt14 rt15
save rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15
save rbn0 rbn1 rbn2 rbn3 rbn4 rbn5 rbn6 rbn7 rbn8 rbn9 rbn10 rbn11 rbn12 rbn13 rbn14 rbn15
save win0 win1 win2 win3 win4 i(vdd)
tran 1n 1418n
let vh = vsupply / 2
let vlo = 0.4
let vhi = vsupply - 0.4
let failures = 0

* switches that are never addressed
let worst = 0
foreach g wt2 wt3 wb2 wb3 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rt9 rt10 rt11 rt12 rt13 rt15 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb15
  let x = vecmax(v($g))
  if x > worst
    let worst = x
  end
end
let lowest = vsupply
foreach g wbn2 wbn3 rbn2 rbn3 rbn4 rbn5 rbn6 rbn7 rbn8 rbn9 rbn10 rbn11 rbn12 rbn13 rbn15
  let x = vecmin(v($g))
  if x < lowest
    let lowest = x
  end
end

* addressed switches, outside their own access
let x = vecmax(v(wt0) * (1 - v(win0)))
if x > worst
  let worst = x
end
let x = vecmax(v(wb0) * (1 - v(win0)))
if x > worst
  let worst = x
end
let x = vecmax(v(wt1) * (1 - v(win1)))
if x > worst
  let worst = x
end
let x = vecmax(v(wb1) * (1 - v(win1)))
if x > worst
  let worst = x
end
let x = vecmax(v(rt0) * (1 - v(win2)))
if x > worst
  let worst = x
end
let x = vecmax(v(rb0) * (1 - v(win2)))
if x > worst
  let worst = x
end
let x = vecmax(v(rt1) * (1 - v(win3)))
if x > worst
  let worst = x
end
let x = vecmax(v(rb1) * (1 - v(win3)))
if x > worst
  let worst = x
end
let x = vecmax(v(rt14) * (1 - v(win4)))
if x > worst
  let worst = x
end
let x = vecmax(v(rb14) * (1 - v(win4)))
if x > worst
  let worst = x
end
let x = vecmin(v(wbn0) + (vsupply - v(wbn0)) * v(win0))
if x < lowest
  let lowest = x
end
let x = vecmin(v(wbn1) + (vsupply - v(wbn1)) * v(win1))
if x < lowest
  let lowest = x
end
let x = vecmin(v(rbn0) + (vsupply - v(rbn0)) * v(win2))
if x < lowest
  let lowest = x
end
let x = vecmin(v(rbn1) + (vsupply - v(rbn1)) * v(win3))
if x < lowest
  let lowest = x
end
let x = vecmin(v(rbn14) + (vsupply - v(rbn14)) * v(win4))
if x < lowest
  let lowest = x
end

* ZR stays closed in a write
let zrmin = vecmin(v(zr) + (vsupply - v(zr)) * (1 - v(win0) - v(win1)))

* reads: ZR off, then RT and RB; RT off, RB, ZR
let tno = 1
let tbp = 1
let closing = 0
let rtfall = 0
let zrfall = 0
let idlegap = 1
let k = 1
while k <= 4
  let j = 1
  foreach c 0 1 14
    let nz = 3 * (k - 1) + j
    let na = 5 * (k - 1) + 2 + j
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let t6 = -1
    let t7 = -1
    let t8 = -1
    let t9 = -1
    let t10 = -1
    let t11 = -1
    let t12 = -1
    let t13 = -1
    let t14 = -1
    let t15 = -1
    let t16 = -1
    let t17 = -1
    meas tran t1 when v(zr)=$&vlo fall=$&nz
    meas tran t2 when v(rt$c)=$&vlo rise=$&k
    meas tran t3 when v(rb$c)=$&vlo rise=$&k
    meas tran t4 when v(rbn$c)=$&vhi fall=$&k
    meas tran t5 when v(rt$c)=$&vlo fall=$&k
    meas tran t6 when v(rb$c)=$&vhi fall=$&k
    meas tran t7 when v(rbn$c)=$&vlo rise=$&k
    meas tran t8 when v(rb$c)=$&vlo fall=$&k
    meas tran t9 when v(rbn$c)=$&vhi rise=$&k
    meas tran t10 when v(zr)=$&vlo rise=$&nz
    meas tran t11 when v(clk)=$&vh fall=$&na
    meas tran t12 when v(zr)=$&vh rise=$&nz
    meas tran t13 when v(rt$c)=$&vhi fall=$&k
    meas tran t14 when v(zr)=$&vhi fall=$&nz
    meas tran t15 when v(zr)=0.5 fall=$&nz
    meas tran t16 when v(zr)=$&vhi rise=$&nz
    meas tran t17 when v(idle)=$&vh rise=$&na
    let t18 = -1
    meas tran t18 when v(rt$c)=0.5 fall=$&k
    compose tall values $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t9 $&t10 $&t11 $&t12 $&t13 $&t14 $&t15 $&t16 $&t17 $&t18
    if vecmin(tall) < 0
      echo select_timing: FAILED measure in read of cell $c, sequence $&k
      let failures = failures + 1
    end
    compose ton values $&t2 $&t3 $&t4
    let x = vecmin(ton) - t1
    if x < tno
      let tno = x
    end
    compose toff values $&t8 $&t9
    let x = t10 - vecmax(toff)
    if x < tno
      let tno = x
    end
    compose tmove values $&t6 $&t7
    let x = vecmin(tmove) - t5
    if x < tbp
      let tbp = x
    end
    let x = t12 - t11
    if x > closing
      let closing = x
    end
    let x = t18 - t13
    if x > rtfall
      let rtfall = x
    end
    let x = t15 - t14
    if x > zrfall
      let zrfall = x
    end
    let x = t17 - t16
    if x < idlegap
      let idlegap = x
    end
    let j = j + 1
  end
  let k = k + 1
end

* writes: WT off, then WB
let k = 1
while k <= 4
  foreach d 0 1
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when v(wt$d)=$&vlo fall=$&k
    meas tran t2 when v(wb$d)=$&vhi fall=$&k
    meas tran t3 when v(wbn$d)=$&vlo rise=$&k
    compose tall values $&t1 $&t2 $&t3
    if vecmin(tall) < 0
      echo select_timing: FAILED measure in write of row $d, sequence $&k
      let failures = failures + 1
    end
    compose tmove values $&t2 $&t3
    let x = vecmin(tmove) - t1
    if x < tbp
      let tbp = x
    end
  end
  let k = k + 1
end

let worst_unaddressed_v = worst
let worst_unaddressed_pgate_v = vsupply - lowest
let zr_write_drop_v = vsupply - zrmin
let t_no_ns = tno * 1e9
let t_bp_ns = tbp * 1e9
let closing_ns = closing * 1e9
let rt_fall_ns = rtfall * 1e9
let zr_fall_ns = zrfall * 1e9
let idle_after_zr_ns = idlegap * 1e9
if failures > 0
  echo select_timing: FAILED, $&failures accesses without every edge
else
  print worst_unaddressed_v worst_unaddressed_pgate_v zr_write_drop_v
  print t_no_ns t_bp_ns closing_ns rt_fall_ns zr_fall_ns idle_after_zr_ns
end
.endc
.end
