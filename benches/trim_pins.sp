vt1_0 t1_0_src 0 {vdd*(trim1-2*floor(trim1/2))}
vt1_1 t1_1_src 0 {vdd*(floor(trim1/2)-2*floor(trim1/4))}
vt1_2 t1_2_src 0 {vdd*(floor(trim1/4)-2*floor(trim1/8))}
vt1_3 t1_3_src 0 {vdd*(floor(trim1/8)-2*floor(trim1/16))}
vt1_4 t1_4_src 0 {vdd*floor(trim1/16)}
vt2_0 t2_0_src 0 {vdd*(trim2-2*floor(trim2/2))}
vt2_1 t2_1_src 0 {vdd*(floor(trim2/2)-2*floor(trim2/4))}
vt2_2 t2_2_src 0 {vdd*(floor(trim2/4)-2*floor(trim2/8))}
vt2_3 t2_3_src 0 {vdd*(floor(trim2/8)-2*floor(trim2/16))}
vt2_4 t2_4_src 0 {vdd*floor(trim2/16)}
rt1_0 t1_0_src t1_0 1k
rt1_1 t1_1_src t1_1 1k
rt1_2 t1_2_src t1_2 1k
rt1_3 t1_3_src t1_3 1k
rt1_4 t1_4_src t1_4 1k
rt2_0 t2_0_src t2_0 1k
rt2_1 t2_1_src t2_1 1k
rt2_2 t2_2_src t2_2 1k
rt2_3 t2_3_src t2_3 1k
rt2_4 t2_4_src t2_4 1k
