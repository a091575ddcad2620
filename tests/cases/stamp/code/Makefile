# Fake project's simulation sources
SIM_SOURCES := $(addprefix src/,one.py \
	two.py) $(wildcard templates/*.j2) limits.toml
SOURCES := $(wildcard src/*.py)
