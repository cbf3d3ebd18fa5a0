block deck with a control section and a later rerun
r1 a 0 1k
v1 a 0 1
.control
op
print v(a)
* rerun at twice the voltage
alter v1 2
op
print v(a)
.endc
.end
