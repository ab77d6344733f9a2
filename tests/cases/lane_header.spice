* corner settings without models
.temp 25
.param vdd=1.8
.param vddq=1.8
