# library table without a cells list
[library]
layout = "build/gds/{cell}.gds"
