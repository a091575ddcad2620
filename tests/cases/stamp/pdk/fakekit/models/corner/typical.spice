* Fake typical devices
.include "params.spice"
.model fake_n nmos level=1 vto=0.4
.model fake_p pmos level=1 vto=-0.4
