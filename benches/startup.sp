* ticora bias start-up
* ------------------------------------------------------------
* startup.sp   bias start-up on a 10 us supply ramp
* ------------------------------------------------------------

.include cells/bias.spice
.include cells/source.spice

* ============================================================
* Ramped copy
* ============================================================
vramp   supply 0  pwl(0 0 10u {vdd})
rramp   supply vdd  1

xbias   vdd 0 pbias pcas bias
xsource vdd pbias pcas top source
vtop    top_hold 0  0.9
rtop    top_hold top  1k

* ============================================================
* Reference copy on a steady supply
* ============================================================
* This copy gives the final current from its own operating point. The
* nodesets steer it to the running state, not the zero-current one.
vfinal  vdd_final 0  {vdd}
xbias_final   vdd_final 0 pbias_final pcas_final bias
xsource_final vdd_final pbias_final pcas_final top_final source
vtop_final    top_final_hold 0  0.9
rtop_final    top_final_hold top_final  1k

.nodeset v(xbias_final.loop)=1.1 v(xbias_final.xcore.threshold)=0.5 v(xbias_final.xcore.mirror)={vdd-0.6}
+ v(xbias_final.xcore.start)=0 v(pbias_final)={vdd-1.1} v(pcas_final)={vdd-1.3}

* ============================================================
* Analysis
* ============================================================
.options num_threads=1
.save i(vtop) i(vtop_final) @m.xbias.xcore.xm10.msky130_fd_pr__nfet_01v8[id] @m.xbias.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 20n 80u 0 50n

.meas tran i_30us            find i(vtop)       at=30u
.meas tran i_final           find i(vtop_final) at=30u
.meas tran i_start           find @m.xbias.xcore.xm10.msky130_fd_pr__nfet_01v8[id]     at=80u
.meas tran i_loop            find @m.xbias.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[id]  at=80u

* A reference stuck at zero current on both copies reads as 1000 %.
.meas tran error_pct         param='abs(i_final) > 0.1u ? abs(i_30us - i_final) / abs(i_final) * 100 : 1000'
.meas tran branch_pct        param='abs(i_start) / abs(i_loop) * 100'

.end
