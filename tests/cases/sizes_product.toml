[MG1]
kind = "sg13_lv_nmos"
w = 250.0
wf = 5.0
ng = 48
l = 0.13
