rtl/bank.sv
rtl/column.sv
rtl/cosim.sv
