* Fake slow devices
.model fake_n nmos level=1 vto=0.5
.model fake_p pmos level=1 vto=-0.5
