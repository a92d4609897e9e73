* stand-in corner for runs on the stub simulator
.param vdd=1.2
