"""Path timing: reading, the calculator and the transistor-level check."""
