* --- point <<id>> -------------------------------------------------------------
alter cload = <<load>>
<<alters>>
save v(<<output>>)
tran <<step>> <<stop>> 0 <<step>>
let v0 = v(<<output>>)[0]
let vend = v(<<output>>)[length(v(<<output>>)) - 1]
if vend <<short_test>>
echo "tavis <<id>> short v0=$&v0 vend=$&vend"
else
meas tran tmid when v(<<output>>)=<<level_mid>> <<edge>>=last
meas tran tnear when v(<<output>>)=<<level_near>> <<edge>>=last
meas tran tfar when v(<<output>>)=<<level_far>> <<edge>>=last
echo "tavis <<id>> done v0=$&v0 vend=$&vend tmid=$&tmid tnear=$&tnear tfar=$&tfar"
end
destroy all
