// ============================================================================
// pump_codes.svh : pump current code for each divide ratio
// ============================================================================
// Read by pll_ctrl for the register reset values and by the model's
// parameter loader, so the table is kept here only. 5 uA per code.

localparam logic [3:0] PUMP_CODE_N12 = 4'd10;
localparam logic [3:0] PUMP_CODE_N14 = 4'd10;
localparam logic [3:0] PUMP_CODE_N16 = 4'd10;
localparam logic [3:0] PUMP_CODE_N18 = 4'd11;
