* tia: written by bin/platiq netlist tia from designs/tia/sizing.tcl
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
XMINV1N t1_b t1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMINV1P t1_b t1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMINV2N t2_b t2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMINV2P t2_b t2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMINV3N t3_b t3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMINV3P t3_b t3 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMINP outp inp vss vss sg13_hv_nmos w=12u l=0.45u ng=2 m=4
XRFBP outp inp vss rppd w=0.5u l=11.28u
XRLDP vdd outp vss rppd w=0.5u l=4.85u
XRTAP1P inp tap1_p vss rppd w=0.5u l=8.53u
XMSWN1P tap1_p t1 outp vss sg13_hv_nmos w=1.95u l=0.45u ng=1 m=1
XMSWP1P tap1_p t1_b outp vdd sg13_hv_pmos w=3.9u l=0.4u ng=1 m=1
XRLDT1P outp load1_p vss rhigh w=1u l=3.89u
XMLSW1P load1_p t1_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XRTAP2P inp tap2_p vss rppd w=0.5u l=4.14u
XMSWN2P tap2_p t2 outp vss sg13_hv_nmos w=3.95u l=0.45u ng=1 m=1
XMSWP2P tap2_p t2_b outp vdd sg13_hv_pmos w=7.9u l=0.4u ng=2 m=1
XRLDT2P outp load2_p vss rhigh w=1u l=3.89u
XMLSW2P load2_p t2_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XRTAP3P inp tap3_p vss rppd w=0.5u l=2.03u
XMSWN3P tap3_p t3 outp vss sg13_hv_nmos w=7.8u l=0.45u ng=2 m=1
XMSWP3P tap3_p t3_b outp vdd sg13_hv_pmos w=15.6u l=0.4u ng=4 m=1
XRLDT3P outp load3_p vss rhigh w=1u l=3.89u
XMLSW3P load3_p t3_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XMINN outn inn vss vss sg13_hv_nmos w=12u l=0.45u ng=2 m=4
XRFBN outn inn vss rppd w=0.5u l=11.28u
XRLDN vdd outn vss rppd w=0.5u l=4.85u
XRTAP1N inn tap1_n vss rppd w=0.5u l=8.53u
XMSWN1N tap1_n t1 outn vss sg13_hv_nmos w=1.95u l=0.45u ng=1 m=1
XMSWP1N tap1_n t1_b outn vdd sg13_hv_pmos w=3.9u l=0.4u ng=1 m=1
XRLDT1N outn load1_n vss rhigh w=1u l=3.89u
XMLSW1N load1_n t1_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XRTAP2N inn tap2_n vss rppd w=0.5u l=4.14u
XMSWN2N tap2_n t2 outn vss sg13_hv_nmos w=3.95u l=0.45u ng=1 m=1
XMSWP2N tap2_n t2_b outn vdd sg13_hv_pmos w=7.9u l=0.4u ng=2 m=1
XRLDT2N outn load2_n vss rhigh w=1u l=3.89u
XMLSW2N load2_n t2_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XRTAP3N inn tap3_n vss rppd w=0.5u l=2.03u
XMSWN3N tap3_n t3 outn vss sg13_hv_nmos w=7.8u l=0.45u ng=2 m=1
XMSWP3N tap3_n t3_b outn vdd sg13_hv_pmos w=15.6u l=0.4u ng=4 m=1
XRLDT3N outn load3_n vss rhigh w=1u l=3.89u
XMLSW3N load3_n t3_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2 m=1
.ends tia
