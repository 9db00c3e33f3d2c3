// ==========================================================================
// dorms_seq_outputs.svh  names of the sequencer's output bits
// ==========================================================================
// Bit order of {sel, chop, ten, pass, done} as both testbenches pack them.

function automatic string bit_name(input int index);
    case (index)
        8:       return "SEL[2]";
        7:       return "SEL[1]";
        6:       return "SEL[0]";
        5:       return "CHOP";
        4:       return "TEN";
        3:       return "PASS[2]";
        2:       return "PASS[1]";
        1:       return "PASS[0]";
        default: return "DONE";
    endcase
endfunction
