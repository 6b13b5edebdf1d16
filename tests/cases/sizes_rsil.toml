# rsil resistors compared with the kit model

[RS_W1_L10]
kind = "rsil"
w = 1.0
l = 10.0

[RS_W2_L40]
kind = "rsil"
w = 2.0
l = 40.0

[RS_W05_L5]
kind = "rsil"
w = 0.5
l = 5.0
