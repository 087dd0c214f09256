.subckt viobiasdac VDD VSS IN OUT
xb VDD VSS IN mid blk
xm OUT mid VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends viobiasdac
.subckt blk VDD VSS A Y
xp Y A VDD VDD sg13_lv_pmos w=1u l=1u ng=1
xn Y g VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xq n1 Y VSS VSS sg13_lv_nmos w=1u l=1u ng=1
xr A n1 VSS rppd w=0.5u l=2u b=0
cg g VSS 1f
.ends blk
