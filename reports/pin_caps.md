# Input pin capacitance against the kit

Made by `bin/epcorner pin-caps --library liberty/full/tt.lib --out reports/pin_caps.md` at commit b0ae1d6.

This report gives you the capacitance, rise_capacitance and fall_capacitance of every input pin of every cell in the written library, beside the kit's, in fF. The project's values are the charge that the pin draws from the start of an input edge to its 50 % crossing, divided by half the swing (the new method); rise is the rising input edge and fall the falling one. The kit's values are read from its typical Liberty, `sg13g2_stdcell_typ_1p20V_25C.lib`. Each ratio is the project's value over the kit's. The library read is `liberty/full/tt.lib` unless the command above names another with `--library`. The figures are reported, not judged: no ratio fails a run.

## Ratios

| value | pins | least ratio | at | greatest ratio | at |
| --- | --- | --- | --- | --- | --- |
| capacitance | 23 | 0.722 | sg13g2_dfrbp_2 RESET_B | 1.072 | sg13g2_dllrq_1 GATE_N |
| rise_capacitance | 23 | 0.678 | sg13g2_dfrbp_2 RESET_B | 0.928 | sg13g2_dfrbp_1 CLK |
| fall_capacitance | 23 | 0.745 | sg13g2_dfrbp_2 D | 1.276 | sg13g2_slgcp_1 GATE |

## Values

| cell | pin | capacitance (fF) | kit (fF) | ratio | rise_capacitance (fF) | kit (fF) | ratio | fall_capacitance (fF) | kit (fF) | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 2.710 | 2.796 | 0.969 | 2.756 | 2.970 | 0.928 | 2.664 | 2.536 | 1.051 |
| sg13g2_dfrbp_1 | D | 1.230 | 1.550 | 0.794 | 1.203 | 1.417 | 0.849 | 1.258 | 1.682 | 0.748 |
| sg13g2_dfrbp_1 | RESET_B | 3.744 | 5.133 | 0.729 | 3.568 | 5.215 | 0.684 | 3.919 | 5.075 | 0.772 |
| sg13g2_dfrbp_2 | CLK | 2.711 | 2.806 | 0.966 | 2.757 | 2.980 | 0.925 | 2.665 | 2.545 | 1.047 |
| sg13g2_dfrbp_2 | D | 1.229 | 1.553 | 0.791 | 1.203 | 1.420 | 0.847 | 1.256 | 1.686 | 0.745 |
| sg13g2_dfrbp_2 | RESET_B | 3.745 | 5.184 | 0.722 | 3.571 | 5.266 | 0.678 | 3.919 | 5.125 | 0.765 |
| sg13g2_sdfrbpq_1 | CLK | 2.711 | 2.938 | 0.923 | 2.757 | 2.978 | 0.926 | 2.665 | 2.886 | 0.924 |
| sg13g2_sdfrbpq_1 | D | 2.469 | 2.770 | 0.891 | 2.483 | 2.803 | 0.886 | 2.456 | 2.737 | 0.897 |
| sg13g2_sdfrbpq_1 | RESET_B | 3.740 | 5.096 | 0.734 | 3.568 | 5.096 | 0.700 | 3.913 | 5.096 | 0.768 |
| sg13g2_sdfrbpq_1 | SCD | 2.469 | 2.884 | 0.856 | 2.483 | 2.906 | 0.854 | 2.455 | 2.841 | 0.864 |
| sg13g2_sdfrbpq_1 | SCE | 4.644 | 4.844 | 0.959 | 4.687 | 5.087 | 0.921 | 4.600 | 4.601 | 1.000 |
| sg13g2_sdfbbp_1 | CLK | 2.709 | 3.021 | 0.897 | 2.753 | 3.063 | 0.899 | 2.665 | 2.969 | 0.898 |
| sg13g2_sdfbbp_1 | D | 1.499 | 1.978 | 0.758 | 1.524 | 2.009 | 0.759 | 1.474 | 1.948 | 0.757 |
| sg13g2_sdfbbp_1 | RESET_B | 1.537 | 1.739 | 0.884 | 1.562 | 1.739 | 0.898 | 1.512 | 1.739 | 0.869 |
| sg13g2_sdfbbp_1 | SCD | 1.518 | 1.977 | 0.768 | 1.542 | 1.996 | 0.772 | 1.493 | 1.957 | 0.763 |
| sg13g2_sdfbbp_1 | SCE | 3.085 | 3.542 | 0.871 | 3.170 | 3.915 | 0.810 | 3.000 | 3.170 | 0.946 |
| sg13g2_sdfbbp_1 | SET_B | 4.655 | 5.246 | 0.887 | 4.623 | 5.246 | 0.881 | 4.688 | 5.246 | 0.894 |
| sg13g2_dllrq_1 | D | 2.024 | 2.039 | 0.993 | 2.057 | 2.257 | 0.911 | 1.991 | 1.820 | 1.094 |
| sg13g2_dllrq_1 | GATE_N | 2.328 | 2.171 | 1.072 | 2.306 | 2.567 | 0.898 | 2.351 | 1.973 | 1.191 |
| sg13g2_dllrq_1 | RESET_B | 2.583 | 2.985 | 0.865 | 2.539 | 3.100 | 0.819 | 2.626 | 2.869 | 0.915 |
| sg13g2_slgcp_1 | CLK | 4.520 | 4.979 | 0.908 | 4.455 | 5.042 | 0.884 | 4.586 | 4.915 | 0.933 |
| sg13g2_slgcp_1 | GATE | 1.984 | 1.930 | 1.028 | 2.019 | 2.334 | 0.865 | 1.949 | 1.527 | 1.276 |
| sg13g2_slgcp_1 | SCE | 2.033 | 2.327 | 0.873 | 2.110 | 2.291 | 0.921 | 1.956 | 2.364 | 0.828 |

## Ranges

Each range runs from its least to its greatest value, in fF. A kit range reads none where the kit's pin carries none.

| cell | pin | rise_capacitance_range | kit | fall_capacitance_range | kit |
| --- | --- | --- | --- | --- | --- |
| sg13g2_dfrbp_1 | CLK | 2.604 to 3.073 | 2.717 to 3.169 | 2.538 to 2.986 | 2.536 to 3.075 |
| sg13g2_dfrbp_1 | D | 1.094 to 1.414 | 1.333 to 1.604 | 1.133 to 1.397 | 1.682 to 2.652 |
| sg13g2_dfrbp_1 | RESET_B | 3.428 to 4.044 | 4.488 to 6.449 | 3.648 to 4.102 | 4.730 to 5.269 |
| sg13g2_dfrbp_2 | CLK | 2.608 to 3.074 | 2.730 to 3.178 | 2.538 to 2.984 | 2.545 to 3.084 |
| sg13g2_dfrbp_2 | D | 1.095 to 1.409 | 1.337 to 1.608 | 1.133 to 1.397 | 1.686 to 2.655 |
| sg13g2_dfrbp_2 | RESET_B | 3.436 to 4.045 | 4.534 to 6.501 | 3.644 to 4.102 | 4.775 to 5.317 |
| sg13g2_sdfrbpq_1 | CLK | 2.601 to 3.079 | 2.730 to 3.178 | 2.539 to 2.984 | 2.673 to 3.084 |
| sg13g2_sdfrbpq_1 | D | 2.001 to 2.862 | 2.467 to 3.054 | 1.730 to 2.736 | 2.422 to 2.925 |
| sg13g2_sdfrbpq_1 | RESET_B | 3.439 to 4.009 | 5.096 to 5.096 | 3.661 to 4.086 | 4.789 to 5.310 |
| sg13g2_sdfrbpq_1 | SCD | 2.000 to 2.862 | 2.572 to 3.155 | 1.728 to 2.735 | 2.528 to 3.028 |
| sg13g2_sdfrbpq_1 | SCE | 4.284 to 5.371 | 4.445 to 5.782 | 4.263 to 5.142 | 4.411 to 5.100 |
| sg13g2_sdfbbp_1 | CLK | 2.603 to 3.073 | 2.824 to 3.257 | 2.533 to 2.997 | 2.765 to 3.166 |
| sg13g2_sdfbbp_1 | D | 1.212 to 1.749 | 1.830 to 2.128 | 1.050 to 1.681 | 1.797 to 2.051 |
| sg13g2_sdfbbp_1 | RESET_B | 1.495 to 1.713 | 1.739 to 1.739 | 1.456 to 1.673 | 1.642 to 1.834 |
| sg13g2_sdfbbp_1 | SCD | 1.446 to 1.845 | 1.786 to 2.190 | 1.428 to 1.734 | 1.755 to 2.147 |
| sg13g2_sdfbbp_1 | SCE | 2.830 to 3.463 | 3.915 to 4.441 | 2.536 to 3.545 | 3.170 to 4.185 |
| sg13g2_sdfbbp_1 | SET_B | 4.451 to 5.146 | 5.246 to 5.246 | 4.356 to 4.942 | 4.953 to 5.527 |
| sg13g2_dllrq_1 | D | 1.914 to 2.310 | 2.034 to 2.418 | 1.872 to 2.281 | 1.820 to 2.379 |
| sg13g2_dllrq_1 | GATE_N | 2.157 to 2.680 | 2.322 to 2.803 | 2.229 to 2.572 | 1.973 to 2.713 |
| sg13g2_dllrq_1 | RESET_B | 2.400 to 2.941 | 2.582 to 3.688 | 2.420 to 2.781 | 2.655 to 3.016 |
| sg13g2_slgcp_1 | CLK | 4.191 to 5.295 | 4.389 to 5.822 | 4.289 to 4.949 | 4.542 to 5.197 |
| sg13g2_slgcp_1 | GATE | 1.454 to 2.389 | 2.141 to 2.493 | 1.701 to 2.182 | 1.527 to 2.419 |
| sg13g2_slgcp_1 | SCE | 1.941 to 2.285 | 2.144 to 2.411 | 1.861 to 2.293 | 2.170 to 2.549 |
