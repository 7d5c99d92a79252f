v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {invamp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -40 0 0 {name=p1 lab=a_in}
C {lab_pin.sym} -100 -20 0 0 {name=p2 lab=b0}
C {lab_pin.sym} -100 0 0 0 {name=p3 lab=b1}
C {lab_pin.sym} -100 20 0 0 {name=p4 lab=b2}
C {lab_pin.sym} 100 0 0 1 {name=p5 lab=y}
C {lab_pin.sym} 0 -80 0 0 {name=p6 lab=supply}
C {lab_pin.sym} 0 80 0 0 {name=p7 lab=ground}
