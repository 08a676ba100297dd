# The abstract keeps every pin's own metal and hides the rest under OBS.
gds read build/gds/stilmon.gds
load stilmon
select top cell
lef write build/lef/stilmon.lef -hide
quit -noprompt
