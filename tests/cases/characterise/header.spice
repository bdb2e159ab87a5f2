* characteriser test header: no device models, only the supply
.param vdd=1.8
.temp 25
