// Buffer model corner parameters
// Typed out by tools/model_table.py from the model bench of bootstrap. Rerun it rather than edit.

package tidbuf_model_corners;

    function automatic real corner_gain_db(input logic [63:0] corner);
        if (corner == "tt") return 114.99;
        if (corner == "ss_hot") return 114.99;
        if (corner == "ss_cold") return 114.99;
        if (corner == "ff_cold") return 114.99;
        return 0.0;
    endfunction

    function automatic real corner_pole_hz(input logic [63:0] corner);
        if (corner == "tt") return 5.205;
        if (corner == "ss_hot") return 5.205;
        if (corner == "ss_cold") return 5.205;
        if (corner == "ff_cold") return 5.205;
        return 0.0;
    endfunction

    function automatic real corner_zero_hz(input logic [63:0] corner);
        if (corner == "tt") return -3.427e+07;
        if (corner == "ss_hot") return -3.427e+07;
        if (corner == "ss_cold") return -3.427e+07;
        if (corner == "ff_cold") return -3.427e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_hz(input logic [63:0] corner);
        if (corner == "tt") return 1.266e+07;
        if (corner == "ss_hot") return 1.266e+07;
        if (corner == "ss_cold") return 1.266e+07;
        if (corner == "ff_cold") return 1.266e+07;
        return 0.0;
    endfunction

    function automatic real corner_pair_q(input logic [63:0] corner);
        if (corner == "tt") return 0.7490;
        if (corner == "ss_hot") return 0.7490;
        if (corner == "ss_cold") return 0.7490;
        if (corner == "ff_cold") return 0.7490;
        return 0.0;
    endfunction

    function automatic real corner_slew_rise_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.5;
        if (corner == "ss_hot") return 1.5;
        if (corner == "ss_cold") return 1.5;
        if (corner == "ff_cold") return 1.5;
        return 0.0;
    endfunction

    function automatic real corner_slew_fall_v_us(input logic [63:0] corner);
        if (corner == "tt") return 1.5;
        if (corner == "ss_hot") return 1.5;
        if (corner == "ss_cold") return 1.5;
        if (corner == "ff_cold") return 1.5;
        return 0.0;
    endfunction

    function automatic real corner_offset_mv(input logic [63:0] corner);
        if (corner == "tt") return 0.0000;
        if (corner == "ss_hot") return 0.0000;
        if (corner == "ss_cold") return 0.0000;
        if (corner == "ff_cold") return 0.0000;
        return 0.0;
    endfunction

endpackage
