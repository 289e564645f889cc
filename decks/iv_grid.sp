* {{label}}: Vgs swept at each Vds and Vbs of the grid
foreach vbs {{vbs}}
  alter vb dc = $vbs
  foreach vds {{vds}}
    alter vd dc = $vds
    dc vg {{vgs}}
    wrdata {{name}}.txt v(g) v(d) v(b) {{probes}}
  end
end
