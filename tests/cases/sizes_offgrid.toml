[MG1]
kind = "sg13_lv_nmos"
w = 10.01
wf = 5.005
ng = 2
l = 0.13
