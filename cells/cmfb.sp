.subckt cmfb outp outn cmc vcm vbcm refresh refresh_b sense sense_b avdd vss

* fixed sense capacitors
xccp cmc outp cap_cmim w=8.2u l=8.2u ; 100 ff, with the sink gates sets the loop attenuation near 0.3
xccn cmc outn cap_cmim w=8.2u l=8.2u ; matches xccp

* refresh capacitors
xcsp cstp csbp cap_cmim w=5.8u l=5.8u ; 50 ff, error shrinks by a third each refresh
xcsn cstn csbn cap_cmim w=5.8u l=5.8u ; matches xcsp

* sense: refresh capacitors across the fixed ones
xsop_n csbp sense outp vss sg13_hv_nmos w=1u l=0.45u ; small, 50 ff settles in well under 1 ns
xsop_p csbp sense_b outp avdd sg13_hv_pmos w=3u l=0.4u ; 3x the nmos for the 2.15 v side
xson_n csbn sense outn vss sg13_hv_nmos w=1u l=0.45u ; matches xsop_n
xson_p csbn sense_b outn avdd sg13_hv_pmos w=3u l=0.4u ; matches xsop_p
xscp cstp sense cmc vss sg13_hv_nmos w=1u l=0.45u ; cmc sits near 0.8 v, nmos alone passes it
xscn cstn sense cmc vss sg13_hv_nmos w=1u l=0.45u ; matches xscp

* refresh: vcm on the bottom plates, vbcm on the top
xrvp_n csbp refresh vcm vss sg13_hv_nmos w=1u l=0.45u ; as the sense switches
xrvp_p csbp refresh_b vcm avdd sg13_hv_pmos w=3u l=0.4u ; as the sense switches
xrvn_n csbn refresh vcm vss sg13_hv_nmos w=1u l=0.45u ; as the sense switches
xrvn_p csbn refresh_b vcm avdd sg13_hv_pmos w=3u l=0.4u ; as the sense switches
xrbp cstp refresh vbcm vss sg13_hv_nmos w=1u l=0.45u ; vbcm near 0.8 v
xrbn cstn refresh vbcm vss sg13_hv_nmos w=1u l=0.45u ; matches xrbp
.ends
