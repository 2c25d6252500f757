* Capacitance of the dac8_array group nodes

* hold every X node still in the AC runs
Cx_d1 xdut.x_d1 0 1
Cx_d2 xdut.x_d2 0 1
Cx_d3 xdut.x_d3 0 1
Cx_d4 xdut.x_d4 0 1
Cx_d5 xdut.x_d5 0 1
Cx_d6 xdut.x_d6 0 1
Cx_d7 xdut.x_d7 0 1
Cx_d8 xdut.x_d8 0 1
Cx_d9 xdut.x_d9 0 1
Cx_d10 xdut.x_d10 0 1
Cx_d11 xdut.x_d11 0 1
Cx_d12 xdut.x_d12 0 1
Cx_d13 xdut.x_d13 0 1
Cx_d14 xdut.x_d14 0 1
Cx_d15 xdut.x_d15 0 1
Cx_d16 xdut.x_d16 0 1
Cx_d17 xdut.x_d17 0 1
Cx_d18 xdut.x_d18 0 1
Cx_d19 xdut.x_d19 0 1
Cx_ref xdut.x_ref 0 1
Cvc vc 0 1

* hold VB as well, because X_REF lies in the reference diode's loop, whose gain would
* otherwise read as capacitance at 1 MHz
Cvb vb 0 1

* test currents into the X nodes
Ix_d1 0 xdut.x_d1 dc 0 ac 0
Ix_d2 0 xdut.x_d2 dc 0 ac 0
Ix_d3 0 xdut.x_d3 dc 0 ac 0
Ix_d4 0 xdut.x_d4 dc 0 ac 0
Ix_d5 0 xdut.x_d5 dc 0 ac 0
Ix_d6 0 xdut.x_d6 dc 0 ac 0
Ix_d7 0 xdut.x_d7 dc 0 ac 0
Ix_d8 0 xdut.x_d8 dc 0 ac 0
Ix_d9 0 xdut.x_d9 dc 0 ac 0
Ix_d10 0 xdut.x_d10 dc 0 ac 0
Ix_d11 0 xdut.x_d11 dc 0 ac 0
Ix_d12 0 xdut.x_d12 dc 0 ac 0
Ix_d13 0 xdut.x_d13 dc 0 ac 0
Ix_d14 0 xdut.x_d14 dc 0 ac 0
Ix_d15 0 xdut.x_d15 dc 0 ac 0
Ix_d16 0 xdut.x_d16 dc 0 ac 0
Ix_d17 0 xdut.x_d17 dc 0 ac 0
Ix_d18 0 xdut.x_d18 dc 0 ac 0
Ix_d19 0 xdut.x_d19 dc 0 ac 0
Ix_ref 0 xdut.x_ref dc 0 ac 0

* test currents into the common node of each steering cell
Ics_d1 0 xdut.xsteer_d1.cs dc 0 ac 0
Ics_d2 0 xdut.xsteer_d2.cs dc 0 ac 0
Ics_d3 0 xdut.xsteer_d3.cs dc 0 ac 0
Ics_d4 0 xdut.xsteer_d4.cs dc 0 ac 0
Ics_d5 0 xdut.xsteer_d5.cs dc 0 ac 0
Ics_d6 0 xdut.xsteer_d6.cs dc 0 ac 0
Ics_d7 0 xdut.xsteer_d7.cs dc 0 ac 0
Ics_d8 0 xdut.xsteer_d8.cs dc 0 ac 0
Ics_d9 0 xdut.xsteer_d9.cs dc 0 ac 0
Ics_d10 0 xdut.xsteer_d10.cs dc 0 ac 0
Ics_d11 0 xdut.xsteer_d11.cs dc 0 ac 0
Ics_d12 0 xdut.xsteer_d12.cs dc 0 ac 0
Ics_d13 0 xdut.xsteer_d13.cs dc 0 ac 0
Ics_d14 0 xdut.xsteer_d14.cs dc 0 ac 0
Ics_d15 0 xdut.xsteer_d15.cs dc 0 ac 0
Ics_d16 0 xdut.xsteer_d16.cs dc 0 ac 0
Ics_d17 0 xdut.xsteer_d17.cs dc 0 ac 0
Ics_d18 0 xdut.xsteer_d18.cs dc 0 ac 0
Ics_d19 0 xdut.xsteer_d19.cs dc 0 ac 0

* copy each common node to a top-level net, because sign-off renames an inner net
* for the extracted view only where a line spells it out
Ecs_d1 cs_d1 0 xdut.xsteer_d1.cs 0 1
Ecs_d2 cs_d2 0 xdut.xsteer_d2.cs 0 1
Ecs_d3 cs_d3 0 xdut.xsteer_d3.cs 0 1
Ecs_d4 cs_d4 0 xdut.xsteer_d4.cs 0 1
Ecs_d5 cs_d5 0 xdut.xsteer_d5.cs 0 1
Ecs_d6 cs_d6 0 xdut.xsteer_d6.cs 0 1
Ecs_d7 cs_d7 0 xdut.xsteer_d7.cs 0 1
Ecs_d8 cs_d8 0 xdut.xsteer_d8.cs 0 1
Ecs_d9 cs_d9 0 xdut.xsteer_d9.cs 0 1
Ecs_d10 cs_d10 0 xdut.xsteer_d10.cs 0 1
Ecs_d11 cs_d11 0 xdut.xsteer_d11.cs 0 1
Ecs_d12 cs_d12 0 xdut.xsteer_d12.cs 0 1
Ecs_d13 cs_d13 0 xdut.xsteer_d13.cs 0 1
Ecs_d14 cs_d14 0 xdut.xsteer_d14.cs 0 1
Ecs_d15 cs_d15 0 xdut.xsteer_d15.cs 0 1
Ecs_d16 cs_d16 0 xdut.xsteer_d16.cs 0 1
Ecs_d17 cs_d17 0 xdut.xsteer_d17.cs 0 1
Ecs_d18 cs_d18 0 xdut.xsteer_d18.cs 0 1
Ecs_d19 cs_d19 0 xdut.xsteer_d19.cs 0 1

.control
* mean X at code 255
op
let total = 0
foreach group d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 ref
  let total = total + v(xdut.x_$group)
end
let vx_v = total / 20
set vx_v = $&vx_v
echo "vx_v = $vx_v"
destroy all

* Each figure is Im(I / V) / (2 pi f) for 1 A at 1 MHz into one node, with every other
* X node, VC, VB and the outputs held. It holds the node's junctions, the gate overlaps and
* channel charge of the devices on it, and its wiring to every net, held nets as ground.

* measure each steering cell's common node alone
set moving = 0
foreach group d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
  alter ics_$group acmag = 1
  ac lin 1 1meg 1meg
  let c = imag(1 / v(cs_$group)) / (2 * pi * 1e6) * 1e15
  let sum = $moving + c
  set moving = $&sum
  echo "c_cs_{$group}_ff = $&c"
  set c_cs_{$group}_ff = $&c
  alter ics_$group acmag = 0
  destroy all
end
let c_moving_pf = $moving / 1000
set c_moving_pf = $&c_moving_pf
echo "c_moving_pf = $c_moving_pf"

* measure each X node alone, with its own hold capacitor taken out
set held = 0
foreach group d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 ref
  alter cx_$group capacitance = 0
  alter ix_$group acmag = 1
  ac lin 1 1meg 1meg
  let c = imag(1 / v(xdut.x_$group)) / (2 * pi * 1e6) * 1e15
  let sum = $held + c
  set held = $&sum
  echo "c_x_{$group}_ff = $&c"
  set c_x_{$group}_ff = $&c
  alter ix_$group acmag = 0
  alter cx_$group capacitance = 1
  destroy all
end
let c_x_pf = $held / 1000
set c_x_pf = $&c_x_pf
echo "c_x_pf = $c_x_pf"
.endc
