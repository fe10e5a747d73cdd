Inputs of tests/test_flow.py, written here in the form of the flow's own files: two corners' timing reports
as flow/corner_timing.tcl writes them (shortened, with the worst slacks of the flow run of the flow bench at
tt), and the stock flow's metrics records of detailed routing and the final report, cut to the keys that
benches/flow.py reads.
