* barley divider

.subckt divider vdd vss ck mod3 mod2 mod1 mod0 div

xcell1 vdd vss ck mo2 mod0 vss ck2 mo1 div23_cell
xcell2 vdd vss ck2 mo3 mod1 vss ck3 mo2 div23_cell

* hold3 keeps the third cell in its end-of-cycle state while mod3 is low, so
* that it restarts in step when the word crosses from 7 to 8
xcell3 vdd vss ck3 vdd mod2 hold3 out3 mo3 div23_cell

xretime vdd vss ck ck2 ck3 mo2 mod1 out3 mod3 hold3 div div_retime

* wire estimates
cwck2 ck2 vss 2f
cwck3 ck3 vss 2f
cwout3 out3 vss 2f
cwmo1 mo1 vss 0.5f
cwmo2 mo2 vss 2f
cwmo3 mo3 vss 2f
cwhold3 hold3 vss 2f

.ends divider
