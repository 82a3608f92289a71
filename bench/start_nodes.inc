* nodes whose initial solution is held to the rails, saved for bench/start_check.inc
set startrails = ( vsa vbat )
set startnodes = ( vsa vbat vdd xtop.xctrl.vk xtop.xctrl.xdivarr.rt xtop.xctrl.a5 xtop.xctrl.a3 xtop.xctrl.a2 xtop.xctrl.xdivarr.rb
+ xtop.xctrl.xdivbat.rt1 xtop.xctrl.xdivbat.rt2 xtop.xctrl.xdivbat.rt3 xtop.xctrl.tld xtop.xctrl.xdivbat.ra
+ xtop.xctrl.t66 xtop.xctrl.xdivbat.rb xtop.xctrl.t44 xtop.xctrl.xdivbat.rc xtop.xctrl.xdivref.rt
+ xtop.xctrl.tref xtop.xctrl.xdivref.rb1 xtop.xctrl.xdivref.rb2 xtop.xctrl.xdivref.rb3 vref xtop.xctrl.vkh
+ xtop.xctrl.xsh.hold xtop.xctrl.nbias xtop.xctrl.pbias xtop.xpump.xcell0.vin xtop.xpump.xcell0.t1
+ xtop.xpump.xcell0.t2 xtop.xpump.xcell0.b1 xtop.xpump.xcell0.b2 xtop.xpump.xcell0.vh xtop.xpump.xcell0.win
+ xtop.xpump.xcell0.wser xtop.xpump.xcell0.hold xtop.xpump.vout0 xtop.xpump.xcell1.vin xtop.xpump.xcell1.t1
+ xtop.xpump.xcell1.t2 xtop.xpump.xcell1.b1 xtop.xpump.xcell1.b2 xtop.xpump.xcell1.vh xtop.xpump.xcell1.win
+ xtop.xpump.xcell1.wser xtop.xpump.xcell1.hold xtop.xpump.vout1 xtop.xpump.xcell2.vin xtop.xpump.xcell2.t1
+ xtop.xpump.xcell2.t2 xtop.xpump.xcell2.b1 xtop.xpump.xcell2.b2 xtop.xpump.xcell2.vh xtop.xpump.xcell2.win
+ xtop.xpump.xcell2.wser xtop.xpump.xcell2.hold xtop.xpump.vout2 xtop.xpump.xcell3.vin xtop.xpump.xcell3.t1
+ xtop.xpump.xcell3.t2 xtop.xpump.xcell3.b1 xtop.xpump.xcell3.b2 xtop.xpump.xcell3.vh xtop.xpump.xcell3.win
+ xtop.xpump.xcell3.wser xtop.xpump.xcell3.hold xtop.xpump.vout3 )
foreach node $startnodes
  save $node
end
