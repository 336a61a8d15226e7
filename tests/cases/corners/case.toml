# case.toml: one bench over the test case's corners
include = "tests/cases/corners/limits.toml"

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"
post = "python3 -m nookcoil.post sparams"

[library]
cells = ["lna_core", "coil_stack", "coil_source"]
schematic = "circuit/{cell}.spice"

[[cell]]
name = "lna_core"
layout = "build/gds/lna_core.gds"
parasitics = "c"
