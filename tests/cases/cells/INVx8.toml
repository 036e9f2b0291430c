output = "Y"
function = "!A"
drive = 4
