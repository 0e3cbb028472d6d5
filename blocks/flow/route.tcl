# Global and detailed routing

set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $build/$design.route_drc.rpt -verbose 1
