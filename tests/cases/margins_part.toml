[[spec]]
name = "reach"
figure = "dcc.reach_pct"
min = 0.5
unit = "%"
at = { duty = [-8, 8] }
about = "window reach"

[[spec]]
name = "reach_wire2x"
figure = "dcc.reach_pct"
min = 0.5
unit = "%"
at = { wire = 2, duty = [-8, 8] }
about = "window reach, wire loads doubled"

[[spec]]
name = "zero"
figure = "stage.zero_db"
min = -0.3
max = 0.3
unit = "dB"
about = "de-emphasis at the lowest code"

[[spec]]
name = "zero_wire2x"
figure = "stage.zero_db"
min = -0.3
max = 0.3
unit = "dB"
at = { wire = 2 }
about = "de-emphasis at the lowest code, wire loads doubled"

[[spec]]
name = "errors"
figure = "stage.errors"
max = 0
unit = "bits"
about = "bit errors"

[[spec]]
name = "stage_errors_wire2x"
figure = "stage.errors"
max = 0
unit = "bits"
at = { wire = 2 }
about = "bit errors, wire loads doubled"
