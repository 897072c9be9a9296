vdrv_loop: loop gain of the drive rail regulator by Tian's method
* ---------------------------------------------------------------------------
* vdrv_loop.sp  phase and gain margin of the rail's loop
* ---------------------------------------------------------------------------

* The loop is broken between the pass device's drain (VPASS) and the rail
* (VDRV), where both sides are finite impedances, so Tian's method is used
* and needs no impedance ratio. Two copies of the regulator carry the two
* injections in one AC run: a series voltage in the first and a shunt current
* into VPASS in the second. VDD is swept as well, because at 3.0 V the pass
* device is in dropout and the loop has no crossover.

.option method=gear reltol=1e-4

* ---- supply and reference -----------------------------------------------------
VDD    vdd       0         dc {vdd}
VREF   vref_src  0         dc {vref}
RREF   vref_src  vref      1k

* ---- voltage injection -------------------------------------------------------
XREGV  vdd  vref  vdrvv  vpassv  0  vdrv_reg
VINJ   vdrvv     vpassv    dc 0 ac 1
ILOADV vdrvv     0         dc 0

* ---- current injection -------------------------------------------------------
XREGI  vdd  vref  vdrvi  vpassi  0  vdrv_reg
VPROBE vdrvi     vpassi    dc 0
IINJ   0         vpassi    dc 0 ac 1
ILOADI vdrvi     0         dc 0

.control
* ---- grid of supply and DC load ------------------------------------------------
* The largest average load is a continuous walk of one unit a 50 MHz clock
* (about 6 uA) with a full update every 5 us (about 2.4 uA), rounded to 10 uA.
let supplies = vector(7)
let supplies[0] = 3.0
let supplies[1] = 3.1
let supplies[2] = 3.2
let supplies[3] = 3.25
let supplies[4] = 3.3
let supplies[5] = 3.45
let supplies[6] = 3.6
let loads = vector(4)
let loads[0] = 0
let loads[1] = 1e-6
let loads[2] = 3e-6
let loads[3] = 10e-6
let pm_min_deg = 999
let gm_min_db = 999
let ugf_max_khz = 0
let dc_gain_min_db = 999
let regulating_points = 0

let m = 0
while m < 7
  let supply = supplies[m]
  alter VDD dc = $&supply
  let k = 0
  while k < 4
    let load = loads[k]
    alter ILOADV dc = $&load
    alter ILOADI dc = $&load
    ac dec 20 10 1e9

    * loop gain from the two injections
    let tv = -v(vpassv) / v(vdrvv)
    let forward = -i(vprobe)
    let ti = (1 - forward) / forward
    let t = (tv * ti - 1) / (tv + ti + 2)
    let mag = db(t)
    let phase = cph(t) * 180 / pi
    let f = real(frequency)
    let n = length(f)

    * crossover and the -180 deg point, linear between grid points
    let ugf = 0
    let pm = 999
    let gm = 999
    let j = 1
    while j < n
      if mag[j - 1] > 0
        if mag[j] <= 0
          let share = mag[j - 1] / (mag[j - 1] - mag[j])
          let ugf = f[j - 1] + share * (f[j] - f[j - 1])
          let pm = 180 + phase[j - 1] + share * (phase[j] - phase[j - 1])
        end
      end
      if phase[j - 1] > -180
        if phase[j] <= -180
          let share = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
          let gm = -(mag[j - 1] + share * (mag[j] - mag[j - 1]))
        end
      end
      let j = j + 1
    end

    let dc_gain = mag[0]
    let ugf_khz = ugf / 1000
    echo "point vdd $&supply load $&load dc_gain_db $&dc_gain ugf_khz $&ugf_khz pm_deg $&pm gm_db $&gm"
    if ugf > 0
      let regulating_points = regulating_points + 1
      if pm < pm_min_deg
        let pm_min_deg = pm
      end
      if ugf_khz > ugf_max_khz
        let ugf_max_khz = ugf_khz
      end
      if dc_gain < dc_gain_min_db
        let dc_gain_min_db = dc_gain
      end
    end
    if gm < gm_min_db
      let gm_min_db = gm
    end
    destroy
    let k = k + 1
  end
  let m = m + 1
end

* A grid with no crossover would leave the margin unjudged, so it reads 0.
if regulating_points = 0
  let pm_min_deg = 0
end
echo "pm_min_deg = $&pm_min_deg"
echo "gm_min_db = $&gm_min_db"
echo "ugf_max_khz = $&ugf_max_khz"
echo "dc_gain_min_db = $&dc_gain_min_db"
echo "regulating_points = $&regulating_points"
.endc
.end
