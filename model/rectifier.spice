* Thorac model characterisation: rectifier current against supply and drop
.include header.spice
.include cells.spice

* VDD held at {supply}; the input ramps from it at 1 V/ms
.param supply=0.4
VIN SOURCE AC_N PWL(0 {supply} 0.7m {supply + 0.7})
RIN SOURCE AC_P 10
RDCN AC_N 0 1G
VDD VDD 0 {supply}

XDUT AC_P AC_N VDD 0 thorac_rectifier

.control
save v(ac_p) v(ac_n) i(vdd)
let index = 0
foreach level 0 0.2 0.4 0.6 0.8 1.2 1.6 2.0
  alterparam supply=$level
  reset
  tran 1u 0.7m 0 1u uic
  let current = i(vdd)
  let drop = v(ac_p) - v(ac_n) - $level
  foreach step 0.03 0.1 0.3 0.6
    meas tran iout find current when drop=$step
    echo "rectifier_$&index = $level $step $&iout"
    let index = index + 1
  end
end
.endc
.end
