// test table with unequal codes
localparam logic [3:0] PUMP_CODE_N12 = 4'd9;
localparam logic [3:0] PUMP_CODE_N14 = 4'd10;
localparam logic [3:0] PUMP_CODE_N16 = 4'd11;
localparam logic [3:0] PUMP_CODE_N18 = 4'd12;
