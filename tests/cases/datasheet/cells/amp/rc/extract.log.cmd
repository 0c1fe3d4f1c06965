# cut from one sign-off run by protrace.datasheet (make datasheet-case)
cd /work/main/build/signoff/amp/cells/amp/rc && magic -dnull -noconsole -rcfile /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc /work/main/build/signoff/amp/cells/amp/rc/extract.tcl
