* loop.sp  voltage-section loop gain broken at w
*-------------------------------------------------------------------------------
* The vddda here is the product's with the loop opened at w: the second stage
* (with Cc and the nulling resistor) drives w_drive, and the w_sense gate, the
* n gate and R1 hang on the far side of Vinj.  Two AC runs (series voltage,
* then shunt current) give the loop gain by Middlebrook's double injection.
.param code=32 range=0 range_end=0 t_range=1 r_pin=1k
.param inject_v=1 inject_i=0

.subckt vddda inp inn z n p w ib_gm ib_dda vdd vss
Xgm     inp inn z ib_gm vdd vss            gm_cell
Xdda    z n p w_drive w ib_dda vdd vss     dda
Vinj    w w_drive dc 0 ac {inject_v}
Iinj    vss w dc 0 ac {inject_i}
.ends vddda

.include bench/fixture.spice

Vsupply vdd     0 {vdd}
Vin1    in1_src 0 {agnd}

.control
set num_threads=1
* high range, then low range
foreach range_level 0 1
  alterparam range=$range_level
  alterparam range_end=$range_level
  alterparam inject_v=1
  alterparam inject_i=0
  reset
  ac dec 40 1Meg 3G
  let t_v = -v(xdut.xfilter.xcore.w_drive) / v(xdut.xfilter.w)
  set voltage_plot = $curplot
  alterparam inject_v=0
  alterparam inject_i=1
  reset
  ac dec 40 1Meg 3G
  let i_driver = i(v.xdut.xfilter.xcore.vinj)
  let t_i = i_driver / (1 - i_driver)
  let t_v = {$voltage_plot}.t_v
  let loop_gain = (t_v * t_i - 1) / (t_v + t_i + 2)
  let loop_db = db(loop_gain)
  let loop_deg = 180 / pi * cph(loop_gain)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at find loop_deg at=crossover
  let margin = 180 + phase_at
  let crossover_mhz = crossover / 1e6
  if $range_level eq 0
    echo "pm_high_deg = $&margin"
    echo "ugf_high_mhz = $&crossover_mhz"
  else
    echo "pm_low_deg = $&margin"
    echo "ugf_low_mhz = $&crossover_mhz"
  end
end
.endc
.end
