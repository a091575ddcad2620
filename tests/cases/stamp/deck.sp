* Fake deck of fake_inv at tt, with {root} for the kit root
.lib "{root}/fakekit/models/top.lib" tt
.include "{root}/fakekit/cells/cells.spice"
.temp 25.0
Vsupply VPWR 0 1.8
Vground VGND 0 0
VA A 0 pwl(0 0 1 0)
Xdut A VGND VPWR Y fake_inv
Cload Y 0 1f
.control
set num_threads=1
echo "DOLEM done"
.endc
.end
