* references, common mode, differential input and bias current of the whole-converter benches and
* the model's transfer runs; the including deck sets vin_diff, vrail_dc, and supply_ramp and ramp_from

* the references and inputs rise with avdd from ramp_from of their value, as a supply and a
* reference buffer would; decks with settled supplies set ramp_from=1
.param vrefp_dc=2.15 vrefn_dc=1.15 vcm_dc=1.65

* references and common mode, 50 ohm each
vrefp_src vrefp_s 0 pwl(0 {ramp_from*vrefp_dc} {supply_ramp} {vrefp_dc})
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 pwl(0 {ramp_from*vrefn_dc} {supply_ramp} {vrefn_dc})
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 pwl(0 {ramp_from*vcm_dc} {supply_ramp} {vcm_dc})
rvcm vcm_s vcm 50

* differential input around 1.65 V, 50 ohm a side
vinp_src vinp_s 0 pwl(0 {ramp_from*(vcm_dc + vin_diff/2)} {supply_ramp} {vcm_dc + vin_diff/2})
rinp vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 {ramp_from*(vcm_dc - vin_diff/2)} {supply_ramp} {vcm_dc - vin_diff/2})
rinn vinn_s vinn 50

* the monitored rail, from a supply of its own; the including deck sets vrail_dc
vrail_src vrail_s 0 pwl(0 {ramp_from*vrail_dc} {supply_ramp} {vrail_dc})
rvrail vrail_s vrail 1

* bias current into the pin, from a supply of its own that rises with avdd, so that the avdd pin
* carries the converter's current alone
vibias_vdd ibias_vdd 0 pwl(0 {ramp_from*vdd} {supply_ramp} {vdd})
ibias_src ibias_vdd ibias 10u
ribias ibias_vdd ibias 10meg
cibias ibias_vdd ibias 1p
