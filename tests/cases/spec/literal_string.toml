# literal string

kit = 'sky130'
