// -----------------------------------------------------------------------------
// seq_names.svh  Names of the sequencer outputs for messages
// -----------------------------------------------------------------------------

// index 0 to 5 is S1A S1B S2A S2B D1 D2
function automatic string name_of(input int index);
    case (index)
        0:       return "S1A";
        1:       return "S1B";
        2:       return "S2A";
        3:       return "S2B";
        4:       return "D1";
        default: return "D2";
    endcase
endfunction
