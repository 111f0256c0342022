* The cells of bench h_char