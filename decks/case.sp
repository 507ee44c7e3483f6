* aft-clock review case: {cell} {case} at {corner}
* Filled by aft_clock.cases.

.lib "{models}" {process}
.temp {temp}
.include "{netlist}"
.options {options}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* inputs
{sources}

* device under test
xdut {ports} {cell}

* loads
{loads}

.end
