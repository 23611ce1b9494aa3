kit            ihp-sg13g2
band           {1.8e9 3.6e9
frequencies    {1.8e9 2.7e9 3.6e9}
vdd            0.9
vdd_range      {0.855 0.945}
temp_range     {0 70}
stage_current  0.85e-3
supply_budget  1.55e-3
density_grid   {min 0.05 max 5 points 16 scale log}
vce_grid       {min 0.10 max 0.90 step 0.025}
vce_reference  0.9
model_vce_min  0.40
model_vbe_min  0.65
fmin_band      0.10
gain_band      0.50
vce_margin     0.05
ropt_target    50
cell_emitters  4
