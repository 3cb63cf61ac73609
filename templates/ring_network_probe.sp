* {name}: {fet} alone, |Vgs| = {g_frac} x supply, |Vds| = {d_frac} x supply
eg_{name} g_{name} 0 vpwr 0 {g_node}
ed_{name} s_{name} 0 vpwr 0 {d_node}
vm_{name} s_{name} d_{name} 0
x_{name} d_{name} g_{name} {rail} {rail} {model} {params}
