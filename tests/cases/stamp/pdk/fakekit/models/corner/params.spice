* Fake parameters
.param fake_tox=4.1e-9
