* tt temp=-40 sample 2
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ_mismatch
.lib {models}/cornerCAP.lib cap_typ_mismatch
.lib {models}/cornerHBT.lib hbt_typ_mismatch
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=2 
.temp -40
.param vdd=0.9
