known answer for gates_parked.py: two copies of a small IP on different supplies
.include cells.spice
* a comment line with x1 in it
vdd1 vdd1 0 1.2
vdd2 vdd2 0 1.0
vin1 in1 0 1.2
vin2 in2 0 0
x1 vdd1 0 in1 out1 viobiasdac
x2 vdd2 0 in2
+ out2 viobiasdac $ continued
xload out1 0 load k=2
.subckt load a b k=1
r1 a b 1k
.ends load
.control
xq should not be read
op
.endc
.end
