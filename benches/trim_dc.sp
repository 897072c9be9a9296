trim_dc: tap voltages, common modes and trim window of the reference string
* ---------------------------------------------------------------------------
* trim_dc.sp  static levels of the trim string at each code
* ---------------------------------------------------------------------------

.include spice/trim_top.spice

* ---- fixtures -------------------------------------------------------------
vsupply  vdd_src  0        dc {vdd}
rsupply  vdd_src  vdd      1
vref     vref_src 0        dc {vref}
rref     vref_src vref     1k

* drive rail from VDD and VREF, which the string also loads
xreg     vdd      vref     vdrv     vdrv     0        vdrv_reg

* trim code at rail levels, true and complement of each bit
.param  bit0=0 bit1=0 bit2=0
et0      t0       0        vdrv     0        {bit0}
et0b     t0b      0        vdrv     0        {1 - bit0}
et1      t1       0        vdrv     0        {bit1}
et1b     t1b      0        vdrv     0        {1 - bit1}
et2      t2       0        vdrv     0        {bit2}
et2b     t2b      0        vdrv     0        {1 - bit2}

xtop vref vcmd vcma vtrim t0 t0b t1 t1b t2 t2b vdrv 0 trim_top

* ---- one varactor slice on, one off at the selected tap ----------------------
* Gates sit at V_CMD with a 1 V AC probe on P, and S/D is an AC ground, so
* Im(I)/w is the capacitance one line sees from a slice.
egon     gon_dc   0        vcmd  0    1
vpon     gon_dc   gon      dc 0 ac 1
egoff    goff_dc  0        vcmd  0    1
vpoff    goff_dc  goff     dc 0 ac 1
esdoff   sdoff    0        vtrim 0    1
xon      gon      gon_dc   0      0    dl_var
xoff     goff     goff_dc  sdoff  0    dl_var

.option method=gear reltol=1e-4
.save v(vref) v(vcmd) v(vcma) v(vtrim) v(vdrv) i(vref) i(vpon) i(vpoff)
+ v(xtop.xtrim.ng) v(xtop.xtrim.tap0) v(xtop.xtrim.tap1) v(xtop.xtrim.tap2)
+ v(xtop.xtrim.tap3) v(xtop.xtrim.tap4) v(xtop.xtrim.tap5) v(xtop.xtrim.tap6)
+ v(xtop.xtrim.tap7)

.control
* created before the first analysis, so they live in the const plot
let tree_error = 0
let code = 0
let v_cmd = 0
let v_cma = 0
let string_current = 0
let vgs_replica = 0
let window_minus_vgs = 0
let step_min = 1e3
let step_max = 0
let c_on = 0
let c_off = vector(8)
while code < 8
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  op

  * static figures at this code
  let vtrim_now = v(vtrim)
  let window = v(vcmd) - v(vtrim)
  let tap_now = v(xtop.xtrim.tap0)
  if code = 1
    let tap_now = v(xtop.xtrim.tap1)
  end
  if code = 2
    let tap_now = v(xtop.xtrim.tap2)
  end
  if code = 3
    let tap_now = v(xtop.xtrim.tap3)
  end
  if code = 4
    let tap_now = v(xtop.xtrim.tap4)
  end
  if code = 5
    let tap_now = v(xtop.xtrim.tap5)
  end
  if code = 6
    let tap_now = v(xtop.xtrim.tap6)
  end
  if code = 7
    let tap_now = v(xtop.xtrim.tap7)
  end
  let miss = abs(vtrim_now - tap_now) * 1000
  if miss > tree_error
    let tree_error = miss
  end
  echo "vtrim_code$&code = $&vtrim_now"
  echo "window_code$&code = $&window"

  if code = 4
    let vgs_replica = v(xtop.xtrim.ng) - v(xtop.xtrim.tap0)
    let window_minus_vgs = (window - vgs_replica) * 1000
    let string_current = -i(vref) * 1e6
    let v_cmd = v(vcmd)
    let v_cma = v(vcma)
    let taps = vector(8)
    let taps[0] = v(xtop.xtrim.tap0)
    let taps[1] = v(xtop.xtrim.tap1)
    let taps[2] = v(xtop.xtrim.tap2)
    let taps[3] = v(xtop.xtrim.tap3)
    let taps[4] = v(xtop.xtrim.tap4)
    let taps[5] = v(xtop.xtrim.tap5)
    let taps[6] = v(xtop.xtrim.tap6)
    let taps[7] = v(xtop.xtrim.tap7)
    let k = 0
    while k < 8
      let tap_k = taps[k]
      echo "tap$&k = $&tap_k"
      if k > 0
        let step = (taps[k - 1] - taps[k]) * 1000
        if step < step_min
          let step_min = step
        end
        if step > step_max
          let step_max = step
        end
      end
      let k = k + 1
    end
  end

  * slice capacitance at 2 GHz at this tap
  ac lin 1 2e9 2e9
  let c_on = -imag(i(vpon)) / (2 * pi * 2e9) * 1e15
  let c_off[code] = -imag(i(vpoff)) / (2 * pi * 2e9) * 1e15
  let c_now = c_off[code]
  let ratio_now = c_on / c_now
  echo "c_off_ff_code$&code = $&c_now"
  echo "ratio_code$&code = $&ratio_now"
  let code = code + 1
end

* ---- trim window against the slice's C-V curve ---------------------------------
* A tap's share is the change of off capacitance between neighbouring codes
* over the on-off swing; the line's range moves by about that share a tap.
let share_max = 0
let k = 1
while k < 8
  let share = abs(c_off[k] - c_off[k - 1]) / (c_on - c_off[k]) * 100
  if share > share_max
    let share_max = share
  end
  let k = k + 1
end
let c_off_reset = c_off[4]
let ratio_reset = c_on / c_off[4]
let ratio_min = c_on / c_off[7]
let ratio_max = c_on / c_off[0]

echo "vcmd = $&v_cmd"
echo "vcma = $&v_cma"
echo "string_ua = $&string_current"
echo "vgs_replica = $&vgs_replica"
echo "window_minus_vgs_mv = $&window_minus_vgs"
echo "tap_step_min_mv = $&step_min"
echo "tap_step_max_mv = $&step_max"
echo "tree_error_mv = $&tree_error"
echo "c_on_ff = $&c_on"
echo "c_off_reset_ff = $&c_off_reset"
echo "ratio_reset = $&ratio_reset"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "tap_share_max_pct = $&share_max"
.endc
.end
