# test case: a target with a supply under the kit's range
name = "low_supply"
f_target_ghz = 2.0
vdd = 1.5
stages = 4
c_load_ff = 10.0
c_route_ff = 0.0
corners = ["tt"]
temperatures = [27]
supplies = [1.5]
