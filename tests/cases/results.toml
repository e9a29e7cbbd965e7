[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 100
unit = "mV"
at = { duty = [-8, 8] }
about = "eye height at the far-end pad"

[[spec]]
name = "model_height_agreement"
figure = "lane.model_height_error_pct"
max = 20
unit = "%"
at = { duty = [-8, 8] }
about = "model against transistors, eye height"

[[spec]]
name = "model_eye_height"
figure = "model.eye_height_mv"
min = 100
unit = "mV"
about = "eye height, model"

[[spec]]
name = "dcc_lock"
figure = "model.dcc_lock_us"
max = 20
unit = "us"
stretch = true
about = "DCC lock after reset, model"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
reason = "one digital simulation"
about = "failing cases of the logic bench"

[[spec]]
name = "flow_violations"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]
reason = "the flow routes once"
about = "violations left by the detailed router"

[[spec]]
name = "endcode_errors_wire2x"
figure = "endcodes.errors"
max = 0
unit = "bits"
at = { wire = 2 }
about = "capture errors at an end code, wire loads doubled"
