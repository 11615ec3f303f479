# nwell.bottom written with a stray unit
[nwell]
bottom = "2.5x"
overhang = 0.24

[nwell.check]
bottom = ["nwell.bottom - nmos.activ_top >= NW.d"]
overhang = ["nwell.overhang >= 0"]
