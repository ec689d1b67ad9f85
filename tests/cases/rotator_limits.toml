[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name    = "rotator_step"
figure  = "rotator.step_max_ps"
max     = 3
corners = ["ss_hot"]

[[spec]]
name    = "rotator_codes"
figure  = "rotator.codes"
min     = 128

[[spec]]
name    = "rotator_quadrature"
figure  = "quadrature.error_max_ps"
max     = 3
corners = ["nokit_corner"]
