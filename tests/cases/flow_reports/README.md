# Flow report case

The known-answer case of flow/report.tcl, cut from the first run of the flow on odilc_ctrl
(flow/flow.tcl, with the SDC of that time). odilc_slow.rpt and odilc_fast.rpt keep the lines
that flow/timing.tcl writes ahead of the paths, odilc_slow.sdc and odilc_fast.sdc are the
derate lines of the SDC that it wrote, and 5_2_route.log keeps the detailed router's
iteration lines, its completion and the antenna counts. The figures that report.tcl must
print from them are in tests/test_flow_report.py.
