* Bench reference and pins

* reference current from its own bench supply
Virs irefsup 0 2.5
Iref irefsup iref 10u
Rirl iref irefmid 10meg         ; source output resistance
Virm irefmid 0 0.5

* static code and range through 50 ohm
Rd5 d5s d5 50
Rd4 d4s d4 50
Rd3 d3s d3 50
Rd2 d2s d2 50
Rd1 d1s d1 50
Rd0 d0s d0 50
Rrg rngs rng 50
Ren ens en 50

