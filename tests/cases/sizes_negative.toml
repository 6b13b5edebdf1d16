[MG1]
kind = "sg13_lv_nmos"
w = -10.0
wf = -5.0
ng = 2
l = 0.13
