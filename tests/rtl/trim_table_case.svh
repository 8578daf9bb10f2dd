// Trim table of the Icarus tests: codes equal to twice the entry, edges 3 counts apart from 430.
localparam int TRIM_BANDS = 16;

localparam logic [4:0] TRIM_RESET [TRIM_BANDS] = '{
    5'd0, 5'd2, 5'd4, 5'd6, 5'd8, 5'd10, 5'd12, 5'd14, 5'd16, 5'd18, 5'd20, 5'd22, 5'd24, 5'd26, 5'd28, 5'd30
};

localparam logic [12:0] TRIM_EDGE [TRIM_BANDS - 1] = '{
    13'd6880, 13'd6832, 13'd6784, 13'd6736, 13'd6688, 13'd6640, 13'd6592, 13'd6544, 13'd6496, 13'd6448, 13'd6400, 13'd6352, 13'd6304, 13'd6256, 13'd6208
};
