magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 0 0 10 20
rect 20 0 30 20
rect 0 40 10 60
rect 20 40 30 60
<< end >>
