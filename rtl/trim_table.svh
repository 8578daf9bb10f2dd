// Pump trim reset values and the band edges that index them, written by
// scripts/trim_table.py from the model's block fit at tt.
// A target takes table entry k when exactly k edges lie above 256 N, which is
// {NINT, FRAC[23:16]}; the edges are window counts at N = 16 in sixteenths.

localparam int TRIM_BANDS = 16;

localparam logic [4:0] TRIM_RESET [TRIM_BANDS] = '{
    5'd4, 5'd4, 5'd6, 5'd4, 5'd4, 5'd5, 5'd5, 5'd5, 5'd5, 5'd5, 5'd6, 5'd6, 5'd6, 5'd6, 5'd6, 5'd6
};

localparam logic [12:0] TRIM_EDGE [TRIM_BANDS - 1] = '{
    13'd6678, 13'd6624, 13'd6501, 13'd6460, 13'd6420, 13'd6380, 13'd6340, 13'd6302, 13'd6263, 13'd6226, 13'd6189, 13'd6153, 13'd6118, 13'd6084, 13'd6015
};
