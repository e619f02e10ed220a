# The bias generator's pair as built: one unit of four on QA against eight
# units of four on QB, every emitter on VE above the substrate
array  = "hbt_bias_pair"
expect = "pass"
