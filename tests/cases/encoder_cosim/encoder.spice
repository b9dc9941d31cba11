* encoder netlist of the encoder_cosim tests
.subckt glevo_encoder clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 d3 d2 d1 d0 dvdd dvss
x1 t1 dvss dvss dvdd dvdd n1 test__inv_1
x2 t2 dvss dvss dvdd dvdd n2 test__inv_1
x3 t3 dvss dvss dvdd dvdd n3 test__inv_1
x4 t4 dvss dvss dvdd dvdd n4 test__inv_1
x5 t5 dvss dvss dvdd dvdd n5 test__inv_1
x6 t6 dvss dvss dvdd dvdd n6 test__inv_1
x7 t7 dvss dvss dvdd dvdd n7 test__inv_1
x8 t8 dvss dvss dvdd dvdd n8 test__inv_1
x9 t9 dvss dvss dvdd dvdd n9 test__inv_1
x10 t10 dvss dvss dvdd dvdd n10 test__inv_1
x11 t11 dvss dvss dvdd dvdd n11 test__inv_1
x12 t12 dvss dvss dvdd dvdd n12 test__inv_1
x13 t13 dvss dvss dvdd dvdd n13 test__inv_1
x14 t14 dvss dvss dvdd dvdd n14 test__inv_1
x15 t15 dvss dvss dvdd dvdd n15 test__inv_1
x16 t1 dvss dvss dvdd dvdd n16 test__inv_1
x17 clk n1 en dvss dvss dvdd dvdd d0 test__dfrtp_1
x18 clk n2 en dvss dvss dvdd dvdd d1 test__dfrtp_1
.ends glevo_encoder
