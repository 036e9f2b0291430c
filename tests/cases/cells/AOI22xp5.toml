output = "Y"
function = "!((A1 * A2) + B1)"
drive = 0.5
