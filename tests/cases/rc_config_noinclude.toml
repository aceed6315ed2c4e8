# Written for tests/study.test: a cell with parasitics "c" and no include line
[[cell]]
name = "pa_core"
parasitics = "c"
