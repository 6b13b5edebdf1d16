[MG1
kind = "sg13_lv_nmos"
