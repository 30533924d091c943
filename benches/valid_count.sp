* ============================================================================
* valid_count.sp    count of valid pulses and the run's end
* ============================================================================

* Each testbench sets codes_needed, the calibrated codes that its figures
* read. level counts the valid pulses, so a testbench can step its input on
* it, and the run stops once level has reached codes_needed and valid_late
* shows that the last pulse has ended:
*   stop when v(level) > v(level_last) when v(valid) < 0.9 when v(valid_late) < 0.3
* valid_late falls below 0.3 V about 17 ns after valid, so the waveforms on
* a 2 ns grid keep the whole of the last pulse.

avalid [valid] [valid_logic] count_adc
.model count_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p)

acount0 count0_n valid_logic   null null count0 count0_n count_dff
acount1 count1_n count0_n      null null count1 count1_n count_dff
acount2 count2_n count1_n      null null count2 count2_n count_dff
acount3 count3_n count2_n      null null count3 count3_n count_dff
acount4 count4_n count3_n      null null count4 count4_n count_dff
.model count_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p)

acount_dac [count0 count1 count2 count3 count4] [level0 level1 level2 level3 level4] count_dac
.model count_dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
blevel      level      0 v = v(level0) + 2 * v(level1) + 4 * v(level2) + 8 * v(level3) + 16 * v(level4)
blevel_last level_last 0 v = {codes_needed - 0.5}

* observation only, on the ideal bridge output
rvalid_late valid valid_late 10k
cvalid_late valid_late 0 1p
