model/llavo_model.sv
model/clock_m.sv
model/dutydet_m.sv
model/quaddet_m.sv
model/monitor_m.sv
rtl/prbs.sv
rtl/ser32to16.sv
rtl/llavo_txdata.sv
rtl/dutyloop.sv
rtl/sequencer.sv
rtl/regs.sv
rtl/tscan.sv
rtl/llavo_logic.sv
