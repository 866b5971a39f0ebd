* stand-in model header: no kit, the corner's temperature and supply only
.temp 27
.param vdd=1.8
