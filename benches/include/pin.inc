* Threshold pin, set for 1500 e- at typical on the extracted core and held at every corner
.param vth=0.105
