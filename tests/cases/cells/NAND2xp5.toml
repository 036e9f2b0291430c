output = "Y"
function = "!(A * B"
drive = 0.5
