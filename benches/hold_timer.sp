hold_timer placeholder
.end
