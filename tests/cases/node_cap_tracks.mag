magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 20000 60
rect 0 120 20000 180
<< labels >>
rlabel metal3 0 0 200 60 0 X_D1
rlabel metal3 0 120 200 180 0 X_D2
<< end >>
