* references, common mode, differential input and bias current of the whole-converter benches and
* the model's transfer runs; the including deck sets vin_diff

* references and common mode, 50 ohm each
vrefp_src vrefp_s 0 2.15
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 1.15
rrefn vrefn_s vrefn 50
vcm_src vcm_s 0 1.65
rvcm vcm_s vcm 50

* differential input around 1.65 V, 50 ohm a side
vinp_src vinp_s 0 {1.65 + vin_diff/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {1.65 - vin_diff/2}
rinn vinn_s vinn 50

* bias current into the pin
ibias_src avdd ibias 10u
ribias avdd ibias 10meg
cibias avdd ibias 1p
