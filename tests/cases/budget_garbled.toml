[[contribution]]
line = "temperature.ibias"
corner = "tt
value = 0.751
run = "case"
