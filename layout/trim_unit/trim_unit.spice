.subckt trim_unit top bottom
X1 top bottom cap_cmim w=1.15u l=1.15u
.ends
