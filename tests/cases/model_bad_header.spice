* Header that names a missing model library
.lib /nonexistent/plavr/models.lib mos_tt
.temp 27
.param vdd=3.3
