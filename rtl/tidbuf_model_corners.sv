// Buffer model corner parameters
// Typed out by tools/model_table.py from the model bench of signoff sim signoff/tidbuf.toml model on commit 5a358da, 2026-12-24. Rerun it rather than edit.

package tidbuf_model_corners;

    function automatic real corner_gain_db(input logic [63:0] corner);
        if (corner == "tt") return 114.99;
        if (corner == "ss_hot") return 108.71;
        if (corner == "ss_cold") return 117.87;
        if (corner == "ff_cold") return 117.85;
        return 0.0;
    endfunction

    function automatic real corner_pole_hz(input logic [63:0] corner);
        if (corner == "tt") return 5.205;
        if (corner == "ss_hot") return 7.499;
        if (corner == "ss_cold") return 3.93;
        if (corner == "ff_cold") return 5.223;
        return 0.0;
    endfunction

    function automatic real corner_zero_hz(input logic [63:0] corner);
        if (corner == "tt") return -3.427e+07;
        if (corner == "ss_hot") return 1.064e+08;
        if (corner == "ss_cold") return -3.272e+07;
        if (corner == "ff_cold") return -2.941e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_hz(input logic [63:0] corner);
        if (corner == "tt") return 1.266e+07;
        if (corner == "ss_hot") return 6.342e+06;
        if (corner == "ss_cold") return 1.731e+07;
        if (corner == "ff_cold") return 1.861e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_q(input logic [63:0] corner);
        if (corner == "tt") return 0.7489;
        if (corner == "ss_hot") return 0.8315;
        if (corner == "ss_cold") return 0.7658;
        if (corner == "ff_cold") return 0.6958;
        return 0.0;
    endfunction

    function automatic real corner_slew_rise_v_us(input logic [63:0] corner);
        if (corner == "tt") return 0.7197;
        if (corner == "ss_hot") return 0.6331;
        if (corner == "ss_cold") return 0.697;
        if (corner == "ff_cold") return 0.8181;
        return 0.0;
    endfunction

    function automatic real corner_slew_fall_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.146;
        if (corner == "ss_hot") return 1.006;
        if (corner == "ss_cold") return 1.01;
        if (corner == "ff_cold") return 1.295;
        return 0.0;
    endfunction

    function automatic real corner_offset_mv(input logic [63:0] corner);
        if (corner == "tt") return 0.7648;
        if (corner == "ss_hot") return 0.7699;
        if (corner == "ss_cold") return 0.7669;
        if (corner == "ff_cold") return 0.7663;
        return 0.0;
    endfunction

endpackage
