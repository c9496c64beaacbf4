.subckt cell A B VSS
X5 A B VSS rppd l=19.23u w=0.5u b=0
.ends
