// Buffer model corner parameters
// Typed out by tools/model_table.py from the model bench of signoff sim signoff/tidbuf.toml model --corner tt,ss_hot,ss_cold,ff_cold (extracted core) on sources fb6c97626fa6, 2026-12-25, which differ from these only in this table. Rerun it rather than edit.

package tidbuf_model_corners;

    function automatic real corner_gain_db(input logic [63:0] corner);
        if (corner == "tt") return 106.41;
        if (corner == "ss_hot") return 99.84;
        if (corner == "ss_cold") return 109.48;
        if (corner == "ff_cold") return 111.37;
        return 0.0;
    endfunction

    function automatic real corner_pole_hz(input logic [63:0] corner);
        if (corner == "tt") return 11.49;
        if (corner == "ss_hot") return 16.84;
        if (corner == "ss_cold") return 8.499;
        if (corner == "ff_cold") return 9.187;
        return 0.0;
    endfunction

    function automatic real corner_zero_hz(input logic [63:0] corner);
        if (corner == "tt") return -3.974e+07;
        if (corner == "ss_hot") return 4.848e+07;
        if (corner == "ss_cold") return -2.976e+07;
        if (corner == "ff_cold") return -2.671e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_hz(input logic [63:0] corner);
        if (corner == "tt") return 1.214e+07;
        if (corner == "ss_hot") return 5.812e+06;
        if (corner == "ss_cold") return 1.904e+07;
        if (corner == "ff_cold") return 2.214e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_q(input logic [63:0] corner);
        if (corner == "tt") return 0.7188;
        if (corner == "ss_hot") return 0.7979;
        if (corner == "ss_cold") return 0.6600;
        if (corner == "ff_cold") return 0.6136;
        return 0.0;
    endfunction

    function automatic real corner_slew_rise_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.494;
        if (corner == "ss_hot") return 0.9616;
        if (corner == "ss_cold") return 1.19;
        if (corner == "ff_cold") return 1.616;
        return 0.0;
    endfunction

    function automatic real corner_slew_fall_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.415;
        if (corner == "ss_hot") return 1.119;
        if (corner == "ss_cold") return 1.267;
        if (corner == "ff_cold") return 1.725;
        return 0.0;
    endfunction

    function automatic real corner_offset_mv(input logic [63:0] corner);
        if (corner == "tt") return 0.4144;
        if (corner == "ss_hot") return 0.5450;
        if (corner == "ss_cold") return 0.7099;
        if (corner == "ff_cold") return 0.3742;
        return 0.0;
    endfunction

endpackage
