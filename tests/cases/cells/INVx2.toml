output = "Y"
function = "!A"
