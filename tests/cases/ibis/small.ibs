[IBIS Ver]      5.0
[File Name]     small.ibs
[File Rev]      1.0
[Date]          tt_025C_1v80
[Source]        test input with typed-in tables, no simulation
[Notes]
Corner: tt_025C_1v80
Synthetic tables.

[Component]     synthetic
[Manufacturer]  none, a test case of wavestc
[Package]
| variable            typ             min             max
R_pkg       0.0000000e+00              NA              NA
L_pkg       0.0000000e+00              NA              NA
C_pkg       0.0000000e+00              NA              NA

[Pin]  signal_name          model_name
A      A                    small_A_in
X      X                    small_X
VPWR   VPWR                 POWER
VGND   VGND                 GND

[Model Selector] small_X
small_A                                  Non-Inverting Output

[Model]         small_A
Model_type      Output
Polarity        Non-Inverting
C_comp            2.0000000e-15              NA              NA
[Temperature Range]    2.5000000e+01              NA              NA
[Voltage Range]        1.8000000e+00              NA              NA

[Pulldown]
|       voltage          I(typ)          I(min)          I(max)
 -1.8000000e+00  -1.9995064e-02              NA              NA
 -9.0000000e-01  -1.9560522e-02              NA              NA
  0.0000000e+00   0.0000000e+00              NA              NA
  9.0000000e-01   1.9560522e-02              NA              NA
  1.8000000e+00   1.9995064e-02              NA              NA
  2.7000000e+00   1.9999945e-02              NA              NA
  3.6000000e+00   1.9999999e-02              NA              NA

[Pullup]
|       voltage          I(typ)          I(min)          I(max)
 -9.0000000e-01   1.4460414e-02              NA              NA
  0.0000000e+00  -0.0000000e+00              NA              NA
  9.0000000e-01  -1.4460414e-02              NA              NA
  1.8000000e+00  -1.4989939e-02              NA              NA
  2.7000000e+00  -1.4999816e-02              NA              NA
  3.6000000e+00  -1.4999997e-02              NA              NA

[Ramp]
| variable  typ                           min  max
dV/dt_r   9.0000000e-01/2.0000000e-10  NA   NA
dV/dt_f   9.0000000e-01/1.8000000e-10  NA   NA
R_load = 6.0000000e+02

[Rising Waveform]
R_fixture = 6.0000000e+02
V_fixture = 0.0000000e+00
V_fixture_min = NA
V_fixture_max = NA
|          time          V(typ)          V(min)          V(max)
  0.0000000e+00   0.0000000e+00              NA              NA
  2.0000000e-10   1.5000000e-01              NA              NA
  4.0000000e-10   7.5000000e-01              NA              NA
  6.0000000e-10   1.3500000e+00              NA              NA
  8.0000000e-10   1.5000000e+00              NA              NA
  1.0000000e-09   1.5000000e+00              NA              NA

[Rising Waveform]
R_fixture = 6.0000000e+02
V_fixture = 1.8000000e+00
V_fixture_min = NA
V_fixture_max = NA
|          time          V(typ)          V(min)          V(max)
  0.0000000e+00   3.0000000e-01              NA              NA
  2.0000000e-10   4.5000000e-01              NA              NA
  4.0000000e-10   1.0500000e+00              NA              NA
  6.0000000e-10   1.6500000e+00              NA              NA
  8.0000000e-10   1.8000000e+00              NA              NA
  1.0000000e-09   1.8000000e+00              NA              NA

[Falling Waveform]
R_fixture = 6.0000000e+02
V_fixture = 0.0000000e+00
V_fixture_min = NA
V_fixture_max = NA
|          time          V(typ)          V(min)          V(max)
  0.0000000e+00   1.5000000e+00              NA              NA
  2.0000000e-10   1.3500000e+00              NA              NA
  4.0000000e-10   7.5000000e-01              NA              NA
  6.0000000e-10   1.5000000e-01              NA              NA
  8.0000000e-10   0.0000000e+00              NA              NA
  1.0000000e-09   0.0000000e+00              NA              NA

[Falling Waveform]
R_fixture = 6.0000000e+02
V_fixture = 1.8000000e+00
V_fixture_min = NA
V_fixture_max = NA
|          time          V(typ)          V(min)          V(max)
  0.0000000e+00   1.8000000e+00              NA              NA
  2.0000000e-10   1.6500000e+00              NA              NA
  4.0000000e-10   1.0500000e+00              NA              NA
  6.0000000e-10   4.5000000e-01              NA              NA
  8.0000000e-10   3.0000000e-01              NA              NA
  1.0000000e-09   3.0000000e-01              NA              NA

[Model]         small_A_in
Model_type      Input
C_comp            2.0000000e-15              NA              NA
[Temperature Range]    2.5000000e+01              NA              NA
[Voltage Range]        1.8000000e+00              NA              NA

[End]
