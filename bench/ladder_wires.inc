* estimated wire of the ladder's taps and DAC lines across the stage, until the stage is drawn
cw_t2 t2 0 5f
cw_t4 t4 0 5f
cw_t6 t6 0 5f
cw_t8 t8 0 10f
cw_t10 t10 0 5f
cw_t12 t12 0 5f
cw_t14 t14 0 5f
cw_calp calp 0 10f
cw_caln caln 0 10f
cw_dach dach 0 15f
cw_dacl dacl 0 15f
