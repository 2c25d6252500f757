magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 0 0 10 20
rect 20 0 30 20
rect 40 0 50 20
rect 60 0 70 20
rect 80 0 90 20
rect 100 0 110 20
rect 0 40 10 60
rect 40 40 50 60
rect 80 40 90 60
rect 0 80 10 100
rect 20 80 30 100
rect 40 80 50 100
rect 60 80 70 100
rect 80 80 90 100
<< end >>
