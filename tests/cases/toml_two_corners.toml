[[corner]]
name = "tt"
vdd = 3.0
about = "typical, at room temperature"
corners = ["tt"]
params = {vddio = 3.0}

[[spec]]
name = "swing"

[[corner]]
name = "ss"
temp = 125
