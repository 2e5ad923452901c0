set top_is_subckt 1
set undo_type memory
