/**
 * a header written for tests/test_gaps.py
 */
 *
 */
library ("nokit_io__pad_ff_ss_100C_1v95_5v50") {
	define(ref_state,pin,string);
	technology("cmos");
	delay_model : "table_lookup";
	voltage_map ( VCCD, 1.95 ) ;
	voltage_map ( VDDIO, 5.50 ) ;
	nom_process : 1.0 ;
	nom_temperature : 100.0 ;
	nom_voltage : 1.8 ;
	operating_conditions (ff_ss_1.95_5.50_100) {
		process	: 1 ;
		temperature : 100	;
		voltage	: 1.95	;
		tree_type	: balanced_tree ;
	}
	default_operating_conditions : "ff_ss_1.95_5.50_100"	
	type (nokit_io__pad_vref_sel[0]_bus) {
		base_type : array;
		data_type : bit;
		bit_width : 2;
		bit_from : 1;
		bit_to : 0;
		downto : true;
	}
	cell (nokit_io__pad) {
