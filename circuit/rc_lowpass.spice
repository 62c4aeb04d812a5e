.subckt rc_lowpass in out vdd vss
XR1 in first vss rhigh w=0.5u l=18.5u b=0 $ 60 kohm, sets the load on the tap buffers
XC1 first vss cap_cmim w=9u l=9u $ 123 fF
XR2 first second vss rhigh w=0.5u l=72u b=0 $ 4x r1, light load on the first section
XC2 second vss cap_cmim w=3.1u l=3.1u $ 16 fF
XR3 second out vss rhigh w=0.5u l=133u b=0 $ 430 kohm into the schmitt gates, about 15 fF
.ends rc_lowpass
