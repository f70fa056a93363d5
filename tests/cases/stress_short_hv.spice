.subckt STRESS_CASE A Y VDDIO VSS
XMN_OUT Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP_OUT Y A VDDIO VDDIO sg13_hv_pmos w=2u l=0.5u
.ends STRESS_CASE
