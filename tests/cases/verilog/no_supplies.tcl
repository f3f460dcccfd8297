dict create inputs {A} outputs {Y} function {Y {!A}}
