// Pump trim reset values and the band edges that index them, written by
// scripts/trim_table.py from the model's block fit at tt.
// A target takes table entry k when exactly k edges lie above 256 N, which is
// {NINT, FRAC[23:16]}; the edges are window counts at N = 16 in sixteenths.

localparam int TRIM_BANDS = 16;

localparam logic [4:0] TRIM_RESET [TRIM_BANDS] = '{
    5'd8, 5'd8, 5'd9, 5'd9, 5'd9, 5'd9, 5'd10, 5'd10, 5'd10, 5'd10, 5'd11, 5'd11, 5'd11, 5'd11, 5'd12, 5'd12
};

localparam logic [12:0] TRIM_EDGE [TRIM_BANDS - 1] = '{
    13'd6587, 13'd6538, 13'd6490, 13'd6443, 13'd6398, 13'd6353, 13'd6308, 13'd6265, 13'd6222, 13'd6181, 13'd6140, 13'd6099, 13'd6061, 13'd6022, 13'd5984
};
