* a device of a kit that this machine does not have
.subckt LIBERTY_BROKEN A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=0.74u l=0.13u
.ends LIBERTY_BROKEN
