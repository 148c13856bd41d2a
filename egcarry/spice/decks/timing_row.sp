* egcarry timing row: {{cell}} {{arc}}, input slew {{slew}} ns, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}

* SUPPLIES AND SIDE INPUTS
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0
{{side_sources}}

* INPUT RAMP, CELL AND LOAD
VIN {{pin}} 0 PULSE(0 {{vdd}} {{start}} {{ramp_rise}} {{ramp_fall}} 1e-9 1e-8)
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 1e-15

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1

* One point a load. A vector of one element is a scalar in ngspice and can't be indexed,
* so each list ends with an unused 0.
compose loads values {{loads}} 0
compose highs values {{highs}} 0
compose steps values {{steps}} 0
let k = 0
while k < {{count}}
  let load = loads[k]
  let high = highs[k]
  let step = steps[k]
  let first_end = {{start}} + {{ramp_rise}} + high
  let stop = first_end + {{ramp_fall}} + high
  let last = stop - high / 100
  let period = 2 * stop
  alter cload $&load
  alter @vin[pulse] = [ 0 {{vdd}} {{start}} {{ramp_rise}} {{ramp_fall}} $&high $&period ]
  tran $&step $&stop 0 $&step

  * FIRST EDGE: INPUT RISES
  meas tran delay1 trig v({{pin}}) val={{input_rise}} rise=1 targ v({{output}}) val={{output_mid1}} {{edge1}}=1
  meas tran slew1 trig v({{output}}) val={{slew_from1}} {{edge1}}=1 targ v({{output}}) val={{slew_to1}} {{edge1}}=1
  meas tran settle1 find v({{output}}) at=$&first_end

  * SECOND EDGE: INPUT FALLS
  meas tran delay2 trig v({{pin}}) val={{input_fall}} fall=1 targ v({{output}}) val={{output_mid2}} {{edge2}}=1
  meas tran slew2 trig v({{output}}) val={{slew_from2}} {{edge2}}=1 targ v({{output}}) val={{slew_to2}} {{edge2}}=1
  meas tran settle2 find v({{output}}) at=$&last

  meas tran temper_seen find v(temper_echo) at=0
  meas tran vdd_seen find v(VDD) at=0
  echo "egc point=$&k load=$&load delay1=$&delay1 slew1=$&slew1 settle1=$&settle1 delay2=$&delay2 slew2=$&slew2 settle2=$&settle2 temper=$&temper_seen vdd=$&vdd_seen"
  let k = k + 1
end
.endc
.end
