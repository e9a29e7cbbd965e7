include = ["tests/cases/margins_part.toml"]

[[spec]]
name = "swing"
figure = "stage.swing_mv"
min = 10
unit = "mV"
about = "smallest settled swing"

[[spec]]
name = "swing_wire2x"
figure = "stage.swing_mv"
min = 10
unit = "mV"
at = { wire = 2 }
about = "smallest settled swing, wire loads doubled"

[[spec]]
name = "energy"
figure = "stage.energy_pj_bit"
max = 2.0
unit = "pJ/bit"
corners = ["tt"]
reason = "energy is specified at the typical corner"
about = "energy per bit"

[[spec]]
name = "energy_wire2x"
figure = "stage.energy_pj_bit"
max = 2.0
unit = "pJ/bit"
corners = ["tt"]
reason = "energy is specified at the typical corner"
at = { wire = 2 }
about = "energy per bit, wire loads doubled"

[[spec]]
name = "lonely"
figure = "stage.lonely_ps"
max = 50
unit = "ps"
about = "a row without a wire-2 copy, left out of the table"
