* {name}: input at {g_frac} x supply, output at {d_frac} x supply
ei_{name} in_{name} 0 vpwr 0 {g_frac}
eo_{name} src_{name} 0 vpwr 0 {d_frac}
vm_{name} src_{name} out_{name} 0
x_{name} {ports} {cell_full}
