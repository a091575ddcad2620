# Deliberate test bugs: patches that the faults check applies to a copy of the project.
