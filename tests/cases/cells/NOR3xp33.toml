output = "Y"
function = "!(A + B + D)"
drive = 0.33
