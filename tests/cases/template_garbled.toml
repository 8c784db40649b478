[row
height = 3.78
