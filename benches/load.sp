* ==============================================================================
* load.sp  Transfer curve into IOUT at both load ends
* ==============================================================================
.include ../spice/seslog.spice
.include fixture.spice
.param code=1 high=0

* input, 10 points a decade over two decades
vsweep  sweep 0  -7
bin     iin   0  I=pow(10, v(sweep))

* control pins
vasel1  a1s   0  {asel1_of(code)*vdd}
vasel0  a0s   0  {asel0_of(code)*vdd}
ven     ens   0  {vdd}

* IOUT held at either end of the stated load range; the fixture's diode load
* stays unconnected
xdut    vdd 0 iin iref iouth en a1 a0 seslog
vhold   iouth 0  {0.2 + high*(vdd - 0.7)}

.control
set num_threads=1

foreach code 0 1 2
  alterparam code=$code
  foreach end 0 1
    alterparam high=$end
    reset
    dc vsweep -8 -6 0.1
    let iin = exp(2.302585093*v(sweep))
    let alpha = 0.25
    if $code = 1
      let alpha = 0.5
    end
    if $code = 2
      let alpha = 1
    end
    let ideal = 100n*exp(alpha*ln(iin/100n))
    let error = 20*log10(i(vhold)/ideal)
    let worst_high = vecmax(error)
    let worst_low = vecmin(error)
    echo "error_db = $&worst_high"
    echo "error_db = $&worst_low"
    let pin = v(iouth)
    let pin_v = pin[0]
    echo "iout_pin_v = $&pin_v"
  end
end
.endc
.end
