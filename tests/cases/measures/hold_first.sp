hold measures, the worst 0 and 1 early in the column, a steeper 1 after the worst

vdd vdd 0 1.8
vsn0 xcol.xcell0.sn 0 pwl(0 0 10u 0.01 100u 0.01)
vsn1 xcol.xcell1.sn 0 pwl(0 1.8 10u 1.79 100u 1.79)
vsn2 xcol.xcell2.sn 0 pwl(0 0 10u 0.03 100u 0.03)
vsn3 xcol.xcell3.sn 0 pwl(0 1.8 10u 1.8 80u 1.71 100u 1.7)
vsn4 xcol.xcell4.sn 0 pwl(0 0 10u 0.12 100u 0.12)
vsn5 xcol.xcell5.sn 0 pwl(0 1.8 10u 1.8 80u 1.78 100u 1.75)
vsn6 xcol.xcell6.sn 0 pwl(0 0 10u 0.02 100u 0.02)
vsn7 xcol.xcell7.sn 0 pwl(0 1.8 10u 1.8 80u 1.8 100u 1.81)
vsn8 xcol.xcell8.sn 0 pwl(0 0 10u 0.02 100u 0.02)
vsn9 xcol.xcell9.sn 0 pwl(0 1.8 10u 1.79 100u 1.79)
vsn10 xcol.xcell10.sn 0 pwl(0 0 10u 0.02 100u 0.02)
vsn11 xcol.xcell11.sn 0 pwl(0 1.8 10u 1.79 100u 1.79)
vsn12 xcol.xcell12.sn 0 pwl(0 0 10u 0.02 100u 0.02)
vsn13 xcol.xcell13.sn 0 pwl(0 1.8 10u 1.79 100u 1.79)
vsn14 xcol.xcell14.sn 0 pwl(0 0 10u 0.02 100u 0.02)
vsn15 xcol.xcell15.sn 0 pwl(0 1.8 10u 1.79 100u 1.79)

.tran 1u 100u
.control
run
.endc
.include ../../../benches/measures/hold.inc

.end
