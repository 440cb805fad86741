proc build_sram6t {} {
    set core [core6t $::sizes]
    foreach port {BL BLB WL Q QB VDD VSS} {
        draw::label $port {*}[core6t_port $core $port]
    }
    fix_bbox [dict get $core span] [dict get $core height]
    return $core
}
