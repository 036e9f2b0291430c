output = "Y"
function = "!A"
drive = 1
