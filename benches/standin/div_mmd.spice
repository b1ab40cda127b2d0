* The fractional divider's chain left out of the integer-mode loop decks. With frac_en low its
* buffer holds the chain's clock low, every cell is held and fdiv_frac sits low, so the chain only
* leaks; the buffer stays in the top as the tap's load and the mux's input is tied low here.
.subckt div_mmd vdd vss clock frac_en mod0 mod1 mod2 mod3 mod4 fdiv_frac
rlow fdiv_frac vss 1k
.ends
