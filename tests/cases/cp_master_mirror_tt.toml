# written by tests/cases/cp_master_mirror_case.py from a model bench run at tt
r1_kohm = 12.090
c1_pf = 30.066
delay_ns = 4.589

[[band]]
target_ghz = 4.70
lock_v = 0.986
kvco_mhz_per_v = 192.7
pump_code = 4
c2_pf = 2.021
icp_ua = 166.59
icp_fault_ua = 87.67

[[band]]
target_ghz = 4.80
lock_v = 0.831
kvco_mhz_per_v = 197.0
pump_code = 4
c2_pf = 1.916
icp_ua = 166.18
icp_fault_ua = 87.39

[[band]]
target_ghz = 4.90
lock_v = 0.881
kvco_mhz_per_v = 209.3
pump_code = 3
c2_pf = 1.931
icp_ua = 152.51
icp_fault_ua = 80.23
