* ADC stand-in: 2 pF sampled onto VREF for 450 ns, then dumped, every 1 us
XCS samp vss cap_cmim w=36.5u l=36.5u
XMS vref track samp vss sg13_hv_nmos w=2u l=0.5u
XMD samp dump vss vss sg13_hv_nmos w=2u l=0.5u
VTRACK trackg 0 dc 0 pulse(0 {vdd} 20n 2n 2n 450n 1u)
RTRACK trackg track 1k
VDUMP dumpg 0 dc 0 pulse(0 {vdd} 520n 2n 2n 450n 1u)
RDUMP dumpg dump 1k
