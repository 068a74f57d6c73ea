* --- point <<id>> -------------------------------------------------------------
alter cload = <<load>>
<<alters>>
save v(<<output>>) i(<<source>>)
tran <<step>> <<stop>> 0 <<step>>
let vend = v(<<output>>)[length(v(<<output>>)) - 1]
meas tran charge integ i(<<source>>) from=0 to=<<stop>>
echo "tavis <<id>> done vend=$&vend charge=$&charge"
destroy all
