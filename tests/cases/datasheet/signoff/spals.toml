# The project's configuration, read from a folder of the test cases as the datasheet's tests expect it
include = "../../../signoff/spals.toml"
