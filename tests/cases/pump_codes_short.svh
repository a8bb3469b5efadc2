// test table with N = 18 missing
localparam logic [3:0] PUMP_CODE_N12 = 4'd9;
localparam logic [3:0] PUMP_CODE_N14 = 4'd10;
localparam logic [3:0] PUMP_CODE_N16 = 4'd11;
