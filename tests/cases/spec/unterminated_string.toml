# string without its closing quote

kit = "sky130
