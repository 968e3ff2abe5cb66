# library with an empty cells list
[library]
cells = []
