# abstract view of a drawn macro: its ports from the top cell's labels, everything else hidden as obstruction
gds readonly true
gds read $env(GDS)
load $env(CELL)
select top cell
port makeall
lef write $env(LEF) -hide
quit -noprompt
