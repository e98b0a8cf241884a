* missing_measure: a measure that finds no crossing
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
.control
tran 0.1n 10n
meas tran never when v(a)=2 rise=1
.endc
.end
