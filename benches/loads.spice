* LOADS
* VREF feeds comparator and ADC inputs, and each current output an NMOS diode.
cvref VREF 0 {cload}
xload_iptat IPTAT IPTAT 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_iptrt IPTRT IPTRT 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
