* aft-clock {title}: {cell} at {corner}
* Filled by aft_clock.benches; the .control commands come through ngspice's pipe and are kept
* in commands.txt beside the filled deck.

.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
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
{more}
.end
